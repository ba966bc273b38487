"""Runs a plain deck on the cells' netlist, with the extracted array's parallel fingers merged where there is no mismatch."""

import os
import pathlib
import re
import sys

import ganrz_bench as bench

BLOCKS = bench.ROOT / "blocks"
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)|^(\w+) *= +failed *$")


def body(deck, title=True):
    """The deck's lines after its title, with the bench files it includes written out and the blocks' own netlists dropped."""
    lines = []
    for line in deck.read_text().splitlines()[int(title):]:
        words = line.split()
        if words and words[0].lower() == ".end":
            break
        if words and words[0].lower() == ".include":
            path = (deck.parent / words[1].strip("\"'")).resolve()
            if path.parent != BLOCKS:
                lines += ["", *body(path, title=False)]
            continue
        lines.append(line)
    return lines


def flat_probes(lines):
    """Probes into the array's cells renamed as in the extraction (xarr.xc2.n1 to xarr.xc2_n1), as signoff does for a plain deck."""
    joined = re.sub(r"\n\+", " ", "\n".join(lines))
    arrays = re.findall(r"(?im)^(x\w+)\b.*\bganrz_array\s*$", joined)
    probes = [re.compile(rf"(?i)\b({re.escape(name)}\.x\w+)\.(\w+)") for name in arrays]
    renamed = []
    for line in lines:
        for probe in probes:
            line = probe.sub(r"\1_\2", line)
        renamed.append(line)
    return renamed


def parameters(lines):
    return {word.split("=", 1)[0].lower() for line in lines if line.lower().startswith(".param")
            for word in line.split()[1:] if "=" in word}


def failed_measures(log):
    return [next(name for name in match.groups() if name) for match in FAILED_MEASURE.finditer(log)]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: merged_deck.py DECK")
    deck = bench.ROOT / sys.argv[1]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    try:
        text = netlist.read_text()
        header_text = header.read_text()
        flat = bench.array_extracted(text)
        if flat and bench.without_mismatch(header_text):
            merged, fingers, devices = bench.merge_fingers(text)
            netlist = folder / "merged.spice"
            netlist.write_text(merged)
            print(f"fingers_merged = {fingers}")
            print(f"merged_devices = {devices}")

        # A deck's own default would override the corner's value here, where signoff would put the corner last.
        lines = body(deck)
        if flat:
            lines = flat_probes(lines)
        clash = parameters(lines) & parameters(header_text.splitlines())
        if clash:
            raise bench.BenchError(f"the deck sets the corner's parameters {', '.join(sorted(clash))}")

        title = deck.read_text().splitlines()[0]
        log = bench.run(folder, deck.stem, [title, f'.include "{header}"', f'.include "{netlist}"', *lines, ".end"])
    except bench.BenchError as problem:
        sys.exit(f"{deck.name}: {problem}")

    failed = failed_measures(log)
    if failed:
        sys.exit(f"{deck.name}: the measures {', '.join(failed)} found nothing")
    if "Doing analysis at TEMP" not in log:
        sys.exit(f"{deck.name}: no analysis ran")
    print(log)


if __name__ == "__main__":
    main()
