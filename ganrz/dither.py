"""Worst-case SNDR and SFDR of the model against the modulator's dither amplitude."""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ganrz import model  # noqa: E402

DITHERS_LSB = (0.0, 0.1, 0.2, 0.25, 0.3, 0.4, 0.5)
SNDR_LIMIT_DB = 50.0
SFDR_LIMIT_DB = 58.0
COLUMNS = ("dither_lsb", "sndr_db", "sndr_offset_hz", "sndr_phase_deg", "sfdr_db", "sfdr_offset_hz", "sfdr_phase_deg")


def run(parameters, dithers=DITHERS_LSB, jitter_s=model.JITTER_S, seed=1):
    """One row per dither amplitude: the worst SNDR and SFDR cases with trimmed charges."""
    rows = []
    for dither in dithers:
        (sndr, sfdr), = model.sweep(parameters, [parameters.charge_trimmed], dither, seed, jitter_s)
        rows.append((dither, *sndr, *sfdr))
    return rows


def write_csv(rows, path):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def plot(rows, path, title):
    dither = [row[0] for row in rows]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(dither, [row[1] for row in rows], "o-", color="tab:blue", label="worst SNDR (dB)")
    axes.plot(dither, [row[4] for row in rows], "s-", color="tab:red", label="worst SFDR (dBc)")
    axes.axhline(SNDR_LIMIT_DB, color="tab:blue", linestyle="--", linewidth=0.8, label="SNDR limit")
    axes.axhline(SFDR_LIMIT_DB, color="tab:red", linestyle="--", linewidth=0.8, label="SFDR limit")
    axes.set_xlabel("dither amplitude (LSB, uniform ±)")
    axes.set_ylabel("dB in 4 MHz at 437.5 MHz, -3 dBFS")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "ganrz/dither.py", "Source": "model, ideal equal cells"})
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ganrz.dither", description=__doc__)
    parser.add_argument("--out", required=True, type=pathlib.Path, help="folder for dither.csv and dither.png")
    parser.add_argument("--parameters", type=pathlib.Path, help="model parameter file (default: ideal equal cells)")
    options = parser.parse_args(arguments)

    if options.parameters:
        try:
            parameters = model.load_parameters(options.parameters)
        except model.ParameterError as error:
            print(f"dither: {error}", file=sys.stderr)
            return 1
        rows = run(parameters)
        title = f"Model, {parameters.corner} {parameters.array} parameters, 1 ps jitter, thermal estimate"
    else:
        # ideal cells without jitter or noise, so the plot shows the modulator alone
        rows = run(model.ideal_parameters(), jitter_s=0.0)
        title = "Model, ideal equal cells, no jitter or noise"

    options.out.mkdir(parents=True, exist_ok=True)
    write_csv(rows, options.out / "dither.csv")
    plot(rows, options.out / "dither.png", title)

    print(title)
    print(f"{'dither_lsb':>10} {'sndr_db':>8} {'sfdr_db':>8}")
    for dither, sndr, _, _, sfdr, _, _ in rows:
        print(f"{dither:>10.3g} {sndr:>8.2f} {sfdr:>8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
