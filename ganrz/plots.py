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


def spectrum_plot(parameters, path, run):
    """The output around 437.5 MHz for the tone of the worst trimmed SFDR."""
    found = model.figures(parameters)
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
        first = files.get(("tt", 1)) or next(iter(files.values()))
        spectrum_plot(model.load_parameters(first), options.out / "model_spectrum.png", options.run)
        charge_plot(files, options.out / "charge_error.png", options.run)
        edge_plot(files, options.out / "edge_curve.png", options.run)
    except (PlotError, model.ParameterError, cells.MatchingError) as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
