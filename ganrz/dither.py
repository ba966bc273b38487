"""Worst-case SNDR and SFDR of the model against the kind and amplitude of the modulator's dither."""

import argparse
import csv
import itertools
import math
import pathlib
import sys
from concurrent.futures import ProcessPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ganrz import model  # noqa: E402

# the notch kinds stop short of their no-clip bounds (0.29 and 0.146 LSB, design review finding 21) and go past them
SETTINGS = (
    *(("uniform", amplitude) for amplitude in (0.0, 0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5)),
    *(("notch", amplitude) for amplitude in (0.2, 0.25, 0.29, 0.32, 0.35, 0.4)),
    *(("notch2", amplitude) for amplitude in (0.1, 0.146, 0.16, 0.18, 0.2, 0.22, 0.25)),
)
JITTERS_S = (0.0, model.JITTER_S)
SEEDS = (1, 2, 3)
SNDR_LIMIT_DB = 50.0
SFDR_LIMIT_DB = 58.0
SNDR_STRETCH_DB = 55.0
SFDR_STRETCH_DB = 66.0

# What counts as equal when picking a setting: the worst figures' spread between seeds, and the clip rate
# at -3 dBFS below which clips are taken as rare
SNDR_SPREAD_DB = 0.1
SFDR_SPREAD_DB = 1.0
RARE_CLIP_RATE = 1e-4
KIND_LABELS = {"uniform": "uniform r", "notch": "r[n] + r[n-2]", "notch2": "(1 + z^-2)^2 r"}
KIND_COLOURS = {"uniform": "tab:gray", "notch": "tab:blue", "notch2": "tab:green"}
COLUMNS = ("kind", "dither_lsb", "jitter_ps", "seed", "sndr_db", "sndr_offset_hz", "sndr_phase_deg",
           "sfdr_db", "sfdr_offset_hz", "sfdr_phase_deg", "clipped_samples")


def quantiser_ceiling_db(sample_hz=250e6):
    """In-band SQNR of the nine-level modulator: white LSB^2/12 through |1 + z^-2|^2 over 4 MHz, -3 dBFS."""
    x = 2 * math.pi * model.BAND_HALF_WIDTH_HZ / sample_hz
    passed = 4 * (x - math.sin(2 * x) / 2) / math.pi
    return 10 * math.log10((model.AMPLITUDE ** 2 / 2) / (passed / 12))


def one_setting(job):
    parameters, kind, amplitude, jitter_s, seed, samples = job
    (case,), clipped = model.sweep(parameters, [parameters.charge_trimmed], amplitude, seed, jitter_s, samples,
                                   kind=kind)
    (sndr, sfdr) = case
    return (kind, amplitude, jitter_s * 1e12, seed, *sndr, *sfdr, clipped)


def run(parameters, settings=SETTINGS, jitters_s=JITTERS_S, seeds=SEEDS, samples=model.RECORD_SAMPLES, jobs=1):
    """One row per kind, amplitude, jitter and seed: the worst SNDR and SFDR cases and the clipped samples."""
    work = [(parameters, kind, amplitude, jitter_s, seed, samples)
            for (kind, amplitude), jitter_s, seed in itertools.product(settings, jitters_s, seeds)]
    if jobs == 1:
        return [one_setting(job) for job in work]
    with ProcessPoolExecutor(jobs) as pool:
        return list(pool.map(one_setting, work))


def summary(rows):
    """Per kind and amplitude, the worst over seeds and jitter: (kind, amplitude, sndr, sfdr, clipped, margin),
    with clipped the most over the seeds and margin the smaller distance above the two stretch rows."""
    return [(*row, min(row[2] - SNDR_STRETCH_DB, row[3] - SFDR_STRETCH_DB)) for row in worst(rows)]


def pick(table, records):
    """The setting with the most margin on both stretch rows, among those whose clips are rare.

    Near the best, the smaller margin is the SNDR one, and those margins agree within the seeds'
    spread, so the SFDR margin decides next, and between equals the fewer clips.
    """
    rare = [row for row in table if row[4] <= RARE_CLIP_RATE * records]
    best = max(row[5] for row in rare)
    level = [row for row in rare if row[5] >= best - SNDR_SPREAD_DB]
    highest = max(row[3] for row in level)
    return min((row for row in level if row[3] >= highest - SFDR_SPREAD_DB), key=lambda row: row[4])


def worst(rows, jitter_ps=None):
    """Per kind and amplitude, the worst over seeds, and over jitter unless one is given:
    (kind, amplitude, sndr, sfdr, clipped)."""
    found = {}
    for kind, amplitude, jitter, _, sndr, _, _, sfdr, _, _, clipped in rows:
        if jitter_ps is not None and jitter != jitter_ps:
            continue
        old = found.get((kind, amplitude), (math.inf, math.inf, 0))
        found[kind, amplitude] = (min(old[0], sndr), min(old[1], sfdr), max(old[2], clipped))
    return [(kind, amplitude, *values) for (kind, amplitude), values in found.items()]


def write_csv(rows, path):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[0], *(f"{value:.6g}" for value in row[1:])])


def plot(rows, path, title, chosen):
    figure, panes = plt.subplots(1, 2, figsize=(8.0, 4.0), dpi=100)
    for jitter_ps, style in ((0.0, "--"), (model.JITTER_S * 1e12, "-")):
        table = worst(rows, jitter_ps)
        for kind in KIND_LABELS:
            points = sorted((amplitude, sndr, sfdr) for name, amplitude, sndr, sfdr, _ in table if name == kind)
            if not points:
                continue
            amplitude, sndr, sfdr = (np.array(column) for column in zip(*points))
            label = f"{KIND_LABELS[kind]}, {'1 ps jitter' if jitter_ps else 'no jitter'}"
            panes[0].plot(amplitude, sndr, style, marker="o", markersize=3, color=KIND_COLOURS[kind], label=label)
            panes[1].plot(amplitude, sfdr, style, marker="s", markersize=3, color=KIND_COLOURS[kind], label=label)
    ceiling = quantiser_ceiling_db()
    panes[0].axhline(ceiling, color="black", linewidth=0.8)
    panes[0].annotate(f"modulator ceiling {ceiling:.1f} dB", (0.01, ceiling + 0.1), fontsize=7)
    for pane, stretch, limit, name in ((panes[0], SNDR_STRETCH_DB, SNDR_LIMIT_DB, "worst SNDR (dB)"),
                                       (panes[1], SFDR_STRETCH_DB, SFDR_LIMIT_DB, "worst SFDR (dBc)")):
        pane.axhline(stretch, color="tab:red", linestyle=":", linewidth=0.8)
        pane.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
        pane.axvline(chosen[1], color=KIND_COLOURS[chosen[0]], linewidth=4, alpha=0.15)
        pane.set_xlabel("dither amplitude a (r uniform within ±a LSB)")
        pane.set_ylabel(name)
        pane.grid(True, linewidth=0.3)
    panes[0].set_ylim(46, 58)
    panes[1].set_ylim(52, 78)
    panes[1].legend(fontsize=6, loc="lower right")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "ganrz/dither.py, made by make dither",
                                   "Source": f"model, {title}, worst over seeds {SEEDS[0]} to {SEEDS[-1]}"})
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ganrz.dither", description=__doc__)
    parser.add_argument("--out", required=True, type=pathlib.Path, help="folder for dither.csv and dither.png")
    parser.add_argument("--parameters", type=pathlib.Path, help="model parameter file (default: ideal equal cells)")
    parser.add_argument("--samples", type=int, default=model.RECORD_SAMPLES, help="samples a record")
    parser.add_argument("--jobs", type=int, default=1, help="worker processes")
    options = parser.parse_args(arguments)

    if options.parameters:
        try:
            parameters = model.load_parameters(options.parameters)
        except model.ParameterError as error:
            print(f"dither: {error}", file=sys.stderr)
            return 1
        title = f"{parameters.corner} {parameters.array} parameters, trimmed, thermal estimate"
    else:
        parameters = model.ideal_parameters()
        title = "ideal equal cells, no noise"
    title += f", 2^{math.log2(options.samples):g} samples a record"

    rows = run(parameters, samples=options.samples, jobs=options.jobs)
    table = summary(rows)
    chosen = pick(table, options.samples * len(model.sweep_cases()))

    options.out.mkdir(parents=True, exist_ok=True)
    write_csv(rows, options.out / "dither.csv")
    plot(rows, options.out / "dither.png", title, chosen)

    print(f"model, {title}; worst over seeds {', '.join(map(str, SEEDS))}")
    print(f"{'kind':>8} {'a (LSB)':>8} {'jitter':>6} {'sndr_db':>8} {'sfdr_db':>8} {'clipped':>8}")
    for jitter_ps in (0.0, model.JITTER_S * 1e12):
        for kind, amplitude, sndr, sfdr, clipped in worst(rows, jitter_ps):
            print(f"{kind:>8} {amplitude:>8.3g} {jitter_ps:>4.0f}ps {sndr:>8.2f} {sfdr:>8.2f} {clipped:>8d}")
    print(f"modulator ceiling {quantiser_ceiling_db():.2f} dB")
    kind, amplitude, sndr, sfdr, clipped, margin = chosen
    print(f"picked: {kind} at {amplitude:g} LSB, {sndr:.2f} dB and {sfdr:.2f} dBc, {margin:.2f} dB above the "
          f"nearer stretch row, {clipped} clipped samples at most in {options.samples * len(model.sweep_cases())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
