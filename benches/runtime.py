"""Wall time of every bench run in a signoff build folder, from its files' times, as a Markdown table."""

import pathlib
import re
import sys

PARTS = re.compile(r"(?m)^(\w+)_seconds = (\S+)$")


def run_time(folder):
    """Seconds from the command line's file to the newest file a run wrote, or None for no run."""
    started = sorted(folder.glob("*.cmd"))
    if not started:
        return None
    files = [path for path in folder.iterdir() if path.is_file()]
    return max(path.stat().st_mtime for path in files) - started[0].stat().st_mtime


def parts(folder):
    """Part times a command bench printed as NAME_seconds, summed by name."""
    log = folder / "command.log"
    found = {}
    if log.exists():
        for name, value in PARTS.findall(log.read_text()):
            found[name] = found.get(name, 0.0) + float(value)
    return found


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: runtime.py build/signoff/NAME")
    spec = pathlib.Path(sys.argv[1]) / "spec"
    if not spec.is_dir():
        sys.exit(f"runtime: no spec folder in {sys.argv[1]}")
    rows, total = [], 0.0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        times, split = [], {}
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = run_time(run)
            if seconds is None:
                sys.exit(f"runtime: {run} holds no command line")
            times.append(seconds)
            for name, value in parts(run).items():
                split[name] = split.get(name, 0.0) + value
        if not times:
            continue
        total += sum(times)
        inside = ", ".join(f"{name} {value / len(times) / 60:.2f}" for name, value in split.items())
        rows.append(f"| {bench.name} | {len(times)} | {sum(times) / 60:.1f} | "
                    f"{min(times) / 60:.2f} to {max(times) / 60:.2f} | {inside} |")

    print("| Bench | Runs | Minutes, summed | Each | Parts, mean minutes a run |")
    print("| --- | --- | --- | --- | --- |")
    print("\n".join(rows))
    print(f"| all | | {total / 60:.1f} | | |")


if __name__ == "__main__":
    main()
