"""Logic bench: the self-checking Icarus testbenches of the calibration sequencer and the element selector."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL, BENCHES = ROOT / "rtl", ROOT / "benches"
TESTBENCHES = {
    "ganrz_cal_tb": ([RTL / "ganrz_clock_gate.sv", RTL / "ganrz_cal.sv", BENCHES / "ganrz_cal_tb.sv"], []),
    "ganrz_select_tb": ([RTL / "ganrz_select.sv", BENCHES / "ganrz_select_tb.sv"],
                        [f"+cases={ROOT / 'tests' / 'cases'}"]),
}
END_LINE = "logic bench finished"


class BenchError(Exception):
    pass


def run_testbench(work, name, sources, arguments):
    """Build and run one testbench in its own folder, and return its failure count."""
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    log = folder / "run.log"
    image.unlink(missing_ok=True)

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise BenchError(f"{name}: iverilog failed:\n{build.stderr}")

    try:
        run = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True,
                             timeout=600)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: vvp did not finish in 10 minutes")
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name}: vvp ended with code {run.returncode}, log in {log}")

    lines = run.stdout.splitlines()
    for line in lines:
        if line.startswith("FAIL"):
            print(f"{name}: {line}", file=sys.stderr)
    if END_LINE not in lines:
        raise BenchError(f"{name}: the testbench stopped before its end, log in {log}")
    counts = [re.fullmatch(r"failures = (\d+)", line) for line in lines if line.startswith("failures")]
    if len(counts) != 1 or counts[0] is None:
        raise BenchError(f"{name}: no readable failures line, log in {log}")
    failures = int(counts[0][1])
    if failures != sum(line.startswith("FAIL") for line in lines):
        raise BenchError(f"{name}: the failures line says {failures}, but the log lists a different number, "
                         f"log in {log}")
    return failures


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    # Every testbench runs even after one fails, so that a single run shows all of them.
    total, errors, logs = 0, [], []
    for name, (sources, arguments) in TESTBENCHES.items():
        try:
            failures = run_testbench(work, name, sources, arguments)
            print(f"{name}: {failures} failures")
            total += failures
        except BenchError as error:
            errors.append(str(error))
        if (work / name / "run.log").is_file():
            logs.append(f"== {name}\n" + (work / name / "run.log").read_text())
    (work / "logic.log").write_text("".join(logs))
    shutil.copy(work / "logic.log", work / "run.log")

    if errors:
        for error in errors:
            print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"failures = {total}")


if __name__ == "__main__":
    main()
