"""Datasheet plots from the model bench's parameter files of one sign-off run."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ganrz import cells, model  # noqa: E402

CORNER_COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}
SIZE = (6.4, 3.6)


class PlotError(RuntimeError):
    """The run folder does not hold what the plots need."""


def parameter_files(run):
    """model_parameters.json of every corner and sample, as {(corner, sample): path}."""
    found = {}
    for path in sorted(pathlib.Path(run).glob("spec/model/*_sample_*/model_parameters.json")):
        match = re.fullmatch(r"(\w+)_sample_(\d+)", path.parent.name)
        if match:
            found[match[1], int(match[2])] = path
    if not found:
        raise PlotError(f"no model parameter files under {run}/spec/model")
    return found


def save(figure, path, run):
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "ganrz/plots.py", "Source": f"sign-off run {run}"})
    plt.close(figure)


def spectrum_plot(parameters, found, path, run):
    """The output around 437.5 MHz for the tone of the worst trimmed SFDR."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    frequency, level = model.output_spectrum(parameters, found["sfdr_offset_hz"], found["sfdr_phase_deg"])
    axes.plot(frequency / 1e6, level, color="tab:blue", linewidth=0.5, label="trimmed")
    centre = model.BAND_CENTRE_HZ / 1e6
    half = model.BAND_HALF_WIDTH_HZ / 1e6
    axes.axvspan(centre - half, centre + half, color="tab:orange", alpha=0.08, label="4 MHz band")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc, i(OUTP) - i(OUTN)")
    axes.set_ylim(-130, 5)
    axes.set_title(f"Model, {parameters.corner} sample {parameters.seed}: SNDR {found['sndr_db']:.1f} dB, "
                   f"SFDR {found['sfdr_db']:.1f} dBc (trimmed)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, path, run)


def modes_plot(parameters, found, path, run):
    """The output over 40 MHz around 437.5 MHz with thermometer data and with mismatch shaping, trimmed cells,
    both at the tone of the thermometer path's worst SFDR."""
    offset_hz, phase_deg = found["sfdr_offset_hz"], found["sfdr_phase_deg"]
    figure, panes = plt.subplots(2, 1, figsize=(SIZE[0], 4.8), dpi=100, sharex=True, sharey=True)
    centre = model.BAND_CENTRE_HZ / 1e6
    half = model.BAND_HALF_WIDTH_HZ / 1e6
    for pane, mode, stem, colour in zip(panes, model.MODES, ("", "_shaped"), ("tab:blue", "tab:green")):
        frequency, level = model.output_spectrum(parameters, offset_hz, phase_deg, span_hz=20e6, mode=mode)
        pane.plot(frequency / 1e6, level, color=colour, linewidth=0.3)
        pane.axvspan(centre - half, centre + half, color="tab:orange", alpha=0.1)

        # largest in-band line other than the tone
        inside = np.abs(frequency - model.BAND_CENTRE_HZ) <= model.BAND_HALF_WIDTH_HZ
        inside[np.argmax(level)] = False
        line = np.flatnonzero(inside)[np.argmax(level[inside])]
        pane.plot(frequency[line] / 1e6, level[line] + 4, "v", color="black", markersize=4)
        pane.annotate(f"{level[line]:.1f} dBc", (frequency[line] / 1e6, level[line] + 8), fontsize=7,
                      ha="right", va="bottom")
        pane.set_title(f"{mode}: worst SNDR {found[f'sndr{stem}_db']:.1f} dB, "
                       f"worst SFDR {found[f'sfdr{stem}_db']:.1f} dBc", fontsize=9)
        pane.set_ylabel("dBc")
        pane.set_ylim(-130, 5)
        pane.grid(True, linewidth=0.3)
    panes[-1].set_xlabel("frequency (MHz), 4 MHz band shaded")
    figure.suptitle(f"Model, {parameters.corner} sample {parameters.seed}, trimmed cells, "
                    f"input tone at f_s/4 {offset_hz / 1e6:+.3f} MHz, {phase_deg:g} deg", fontsize=9)
    save(figure, path, run)


def charge_plot(files, path, run):
    """Every cell's charge per period from the mean, trimmed and untrimmed, each corner and sample."""
    figure, panes = plt.subplots(1, 2, figsize=SIZE, dpi=100, sharey=True)
    for (corner, sample), file in files.items():
        parameters = model.load_parameters(file)
        for pane, charges in zip(panes, (parameters.charge_untrimmed, parameters.charge_trimmed)):
            errors = cells.errors_from_mean(list(charges))
            pane.plot(np.arange(len(errors)) + 0.08 * (sample - 2.5), errors, "o", markersize=3,
                      color=CORNER_COLOURS.get(corner, "black"), label=corner if sample == 1 else None)
    for pane, title in zip(panes, ("untrimmed (code 16)", "trimmed")):
        pane.axhline(1, color="black", linestyle="--", linewidth=0.8)
        pane.axhline(-1, color="black", linestyle="--", linewidth=0.8)
        pane.set_title(title, fontsize=9)
        pane.set_xlabel("cell")
        pane.grid(True, linewidth=0.3)
    panes[0].set_ylabel("charge per period from the mean (%)")
    panes[1].legend(fontsize=8)
    save(figure, path, run)


def edge_plot(files, path, run):
    """The charge a data edge moves against its position about the zero point, sample 1 of each corner."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for (corner, sample), file in files.items():
        if sample != 1:
            continue
        parameters = model.load_parameters(file)
        offsets = np.asarray(parameters.edge_offset) * 1e12
        colour = CORNER_COLOURS.get(corner, "black")
        axes.plot(offsets, np.asarray(parameters.rise_fraction) * 100, "o-", color=colour, label=f"{corner} rise")
        axes.plot(offsets, np.asarray(parameters.fall_fraction) * 100, "s--", color=colour, label=f"{corner} fall")
    axes.set_xlabel("data edge about the zero point (ps)")
    axes.set_ylabel("charge moved (% of charge per period)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=3)
    save(figure, path, run)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ganrz.plots", description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="sign-off run folder, e.g. build/signoff/ganrz")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    options = parser.parse_args(arguments)
    try:
        files = parameter_files(options.run)
        samples = {key: model.load_parameters(file) for key, file in files.items()}
        # every sample's figures, about 20 s each, because the worst one is needed
        found = {key: model.figures(parameters) for key, parameters in samples.items()}
        first = ("tt", 1) if ("tt", 1) in samples else next(iter(samples))
        spectrum_plot(samples[first], found[first], options.out / "model_spectrum.png", options.run)

        # the sample with the lowest trimmed SFDR on the thermometer path, where the selection mode changes most
        worst = min(found, key=lambda key: found[key]["sfdr_db"])
        modes_plot(samples[worst], found[worst], options.out / "model_spectrum_modes.png", options.run)

        charge_plot(files, options.out / "charge_error.png", options.run)
        edge_plot(files, options.out / "edge_curve.png", options.run)
    except (PlotError, model.ParameterError, cells.MatchingError) as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
