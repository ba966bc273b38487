"""Statistics of a long mismatch run of the trim bench, written into the design notes."""

import argparse
import csv
import datetime
import math
import pathlib
import re
import statistics
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
NOTES = ROOT / "doc" / "design-notes.md"
ROW = "charge_match"
LIMIT_PCT = 1.0
BEGIN = "<!-- begin: mismatch run -->"
END = "<!-- end: mismatch run -->"


class RunError(ValueError):
    """A run's output is missing, incomplete or cannot be read."""


class Sample:
    def __init__(self, corner, seed, trimmed, untrimmed, extracted):
        self.corner, self.seed = corner, seed
        self.trimmed, self.untrimmed, self.extracted = trimmed, untrimmed, extracted


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RunError(f"{what} is not a finite number: {text!r}")
    return value


def read_values(path):
    """(corner, seed, worst trimmed cell in percent) of every charge_match line of signoff's values.csv."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as problem:
        raise RunError(f"cannot read {path}: {problem.strerror}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise RunError(f"{path} does not begin with signoff's header line")
    found = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise RunError(f"{path}, line {line_number}: expected 5 fields, found {len(fields)}")
        if fields[0] != ROW:
            continue
        where = re.fullmatch(r"(\w+) sample (\d+)", fields[1])
        if not where:
            raise RunError(f"{path}, line {line_number}: {fields[1]!r} names no corner and sample")
        if fields[3] != "%":
            raise RunError(f"{path}, line {line_number}: unit {fields[3]!r}, not %")
        found.append((where[1], int(where[2]), number(fields[2], f"{path}, line {line_number}")))
    if not found:
        raise RunError(f"{path} has no {ROW} values: a run failed or the row was not simulated")
    if len({(corner, seed) for corner, seed, _ in found}) != len(found):
        raise RunError(f"{path} gives a sample twice")
    return found


def read_run(text, source):
    """The trimmed and untrimmed worst-cell figures and the array's netlist kind from one run's command log."""
    figures = {}
    for name in ("charge_error_pct", "charge_error_untrimmed_pct", "array_extracted"):
        found = re.findall(rf"(?m)^{name}\s*=\s*(.*?)\s*$", text)
        if len(found) != 1:
            raise RunError(f"{source}: expected one line {name} = number, found {len(found)}")
        figures[name] = number(found[0], f"{source}: {name}")
    if figures["array_extracted"] not in (0, 1):
        raise RunError(f"{source}: array_extracted is {figures['array_extracted']}, not 0 or 1")
    for name in ("charge_error_pct", "charge_error_untrimmed_pct"):
        if figures[name] < 0:
            raise RunError(f"{source}: {name} is negative")
    return figures["charge_error_pct"], figures["charge_error_untrimmed_pct"], bool(figures["array_extracted"])


def read_folder(folder):
    """Every sample of one signoff sim output folder, and the date of the run."""
    folder = pathlib.Path(folder)
    values = folder / "spec" / "values.csv"
    samples = []
    for corner, seed, trimmed in read_values(values):
        log = folder / "spec" / "trim" / f"{corner}_sample_{seed}" / "command.log"
        try:
            text = log.read_text()
        except OSError as problem:
            raise RunError(f"cannot read {log}: {problem.strerror}") from None
        logged, untrimmed, extracted = read_run(text, log)
        # values.csv keeps the printed figure, so both must be the same number
        if not math.isclose(logged, trimmed, rel_tol=1e-9, abs_tol=1e-12):
            raise RunError(f"{log} gives charge_error_pct = {logged}, values.csv {trimmed}")
        samples.append(Sample(corner, seed, trimmed, untrimmed, extracted))
    date = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc).date()
    return samples, date


def summary(samples):
    """Mean, sigma and worst of a list of worst-cell figures, and the share within the limit."""
    if len(samples) < 2:
        raise RunError(f"a corner needs two or more samples for a sigma, found {len(samples)}")
    return (statistics.mean(samples), statistics.stdev(samples), max(samples),
            sum(value <= LIMIT_PCT for value in samples) / len(samples))


def corner_rows(runs):
    """One table row per corner, in the order first met."""
    corners = {}
    for samples, date in runs:
        for sample in samples:
            corners.setdefault(sample.corner, ([], set()))
            corners[sample.corner][0].append(sample)
            corners[sample.corner][1].add(date)
    rows = []
    for corner, (samples, dates) in corners.items():
        kinds = {sample.extracted for sample in samples}
        if len(kinds) != 1:
            raise RunError(f"corner {corner} mixes schematic and extracted runs")
        trimmed = summary([sample.trimmed for sample in samples])
        untrimmed = summary([sample.untrimmed for sample in samples])
        rows.append((corner, sorted(dates), "extracted" if kinds.pop() else "schematic", len(samples), trimmed, untrimmed))
    return rows


def section(rows):
    lines = [
        BEGIN,
        "## Mismatch run of the trim bench",
        "",
        "This section is generated by `make mismatch`, which replaces it on every run.",
        "",
        "The table sums up a long mismatch run of the trim bench at each corner. A sample's figure is its",
        "worst cell, the distance of that cell's charge per LO period from the mean of the eight cells,",
        "after trim and at code 16 (untrimmed). The yield is the share of samples whose worst cell is",
        f"within {LIMIT_PCT:g} %.",
        "",
        "| Corner | Run | Array | Samples | Trimmed mean | Sigma | Worst | Yield | Untrimmed mean | Sigma | Worst | Yield |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for corner, dates, kind, count, trimmed, untrimmed in rows:
        run = " to ".join(str(date) for date in (dates[0], dates[-1])) if len(dates) > 1 else str(dates[0])
        cells = [f"{trimmed[0]:.3f} %", f"{trimmed[1]:.3f} %", f"{trimmed[2]:.3f} %", f"{100 * trimmed[3]:.1f} %",
                 f"{untrimmed[0]:.3f} %", f"{untrimmed[1]:.3f} %", f"{untrimmed[2]:.3f} %", f"{100 * untrimmed[3]:.1f} %"]
        lines.append("| " + " | ".join([corner, run, kind, str(count), *cells]) + " |")
    lines.append(END)
    return "\n".join(lines) + "\n"


def replace_section(text, new):
    """The notes with the generated section replaced, or appended when there is none yet."""
    lines = text.splitlines(keepends=True)
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if not begins and not ends:
        return text.rstrip("\n") + "\n\n" + new
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise RunError("the notes' mismatch markers are broken: expected one begin line before one end line")
    return "".join(lines[:begins[0]]) + new + "".join(lines[ends[0] + 1:])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the statistics of trim mismatch runs into the design notes.")
    parser.add_argument("folders", nargs="+", help="output folders of signoff sim ... trim --samples N --out FOLDER")
    parser.add_argument("--notes", type=pathlib.Path, default=NOTES)
    args = parser.parse_args(argv)
    try:
        rows = corner_rows([read_folder(folder) for folder in args.folders])
        notes = args.notes.read_text()
        text = replace_section(notes, section(rows))
    except (RunError, OSError) as problem:
        sys.exit(f"mismatch: {problem}")
    args.notes.write_text(text)
    for corner, _, kind, count, trimmed, untrimmed in rows:
        print(f"{corner}: {count} samples ({kind}), trimmed worst cell mean {trimmed[0]:.3f} %, sigma {trimmed[1]:.3f} %, "
              f"worst {trimmed[2]:.3f} %, yield {100 * trimmed[3]:.1f} %; untrimmed worst {untrimmed[2]:.3f} %")


if __name__ == "__main__":
    main()
