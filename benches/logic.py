"""Logic bench: the calibration sequencer's self-checking testbench in Icarus."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "ganrz_clock_gate.sv", ROOT / "rtl" / "ganrz_cal.sv", ROOT / "benches" / "ganrz_cal_tb.sv"]
END_LINE = "logic bench finished"


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "ganrz_cal_tb.vvp"
    log = work / "logic.log"

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    (work / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        fail(f"iverilog failed:\n{build.stderr}")

    try:
        run = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        fail("vvp did not finish in 10 minutes")
    log.write_text(run.stdout + run.stderr)
    shutil.copy(log, work / "run.log")
    if run.returncode != 0:
        fail(f"vvp ended with code {run.returncode}, log in {log}")

    lines = run.stdout.splitlines()
    for line in lines:
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    if END_LINE not in lines:
        fail(f"the testbench stopped before its end, log in {log}")
    counts = [re.fullmatch(r"failures = (\d+)", line) for line in lines if line.startswith("failures")]
    if len(counts) != 1 or counts[0] is None:
        fail(f"no readable failures line, log in {log}")
    failures = int(counts[0][1])
    if failures != sum(line.startswith("FAIL") for line in lines):
        fail(f"the failures line says {failures}, but the log lists a different number, log in {log}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
