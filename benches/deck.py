"""Runs a plain bench deck on the extracted array with its parallel fingers merged, at corners without mismatch."""

import os
import pathlib
import re
import sys

import ganrz_bench as bench

INCLUDE = re.compile(r'(?i)^\.include\s+"?([^"\s]+)"?\s*$')
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
FAILED = re.compile(r"(?im)^.*\bmeas\w*\b.*\bfailed!?.*$|^\s*Error: measure.*$")


def array_instances(lines):
    """Names of the deck's ganrz_array instances."""
    joined = re.sub(r"\n\+", " ", "\n".join(lines))
    return re.findall(r"(?im)^(x\w+)\b.*\bganrz_array\s*$", joined)


def body(deck, flat):
    """The deck after its title, with the blocks' own copies dropped and other includes made absolute.

    Inner nets of the array's cells are probed as on the schematic (xarr.xc2.n1); once extracted flat
    they are named xarr.xc2_n1.
    """
    text = deck.read_text().splitlines()[1:]
    probes = [re.compile(rf"(?i)\b({re.escape(name)}\.x\w+)\.(\w+)") for name in array_instances(text)] if flat else []
    lines = []
    for line in text:
        for probe in probes:
            line = probe.sub(r"\1_\2", line)
        found = INCLUDE.match(line)
        if found:
            path = (deck.parent / found[1]).resolve()
            if path.parent == bench.ROOT / "blocks":
                continue
            line = f'.include "{path}"'
        lines.append(line)
    return lines


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: deck.py benches/NAME.sp")
    deck = bench.ROOT / sys.argv[1]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    try:
        text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        flat = bench.array_extracted(text)

        # Merging is exact only without mismatch, since m shares one draw among the copies.
        if flat and bench.without_mismatch(header.read_text()):
            text, fingers, devices = bench.merge_fingers(text)
            print(f"fingers_merged = {fingers}")
            print(f"merged_devices = {devices}")
        (folder / "merged.spice").write_text(text)

        title = deck.read_text().splitlines()[0]
        log = bench.run(folder, "run", [title, f'.include "{header}"', '.include "merged.spice"', *body(deck, flat)])
        failed = FAILED.search(log)
        if failed:
            raise bench.BenchError(f"a measure failed: {failed[0].strip()}")
    except bench.BenchError as problem:
        sys.exit(f"{deck.stem} bench: {problem}")

    for line in log.splitlines():
        if FIGURE.match(line):
            print(line.strip())


if __name__ == "__main__":
    main()
