"""Flow bench: ganrz_cal through the stock OpenROAD flow on sky130hd, then timed at the slow and fast corners."""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
PLATFORM = "sky130hd"
DESIGN = "ganrz_cal"
CORES = 2
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}


class FlowError(RuntimeError):
    """A step of the flow failed or left a report that cannot be read."""


def run(command, log, timeout, **options):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=timeout, **options)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran over {timeout} s, log in {log}")
    if done.returncode != 0:
        raise FlowError(f"{command[0]} ended with code {done.returncode}, log in {log}")
    return pathlib.Path(log).read_text()


def drc_count(report):
    """Violations in the detailed router's DRC report, which it leaves empty when the routing is clean."""
    if not report.is_file():
        raise FlowError(f"no DRC report at {report}")
    return sum(1 for line in report.read_text().splitlines() if line.strip().startswith("violation type"))


def time_corner(corner, results, work):
    """One openroad session with only this corner's Liberty loaded, on the routed design and its extraction."""
    env = dict(os.environ,
               TIMING_CORNER=corner,
               TIMING_LIB=str(pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBERTY[corner]),
               TIMING_DB=str(results / "6_final.odb"),
               TIMING_SPEF=str(results / "6_final.spef"),
               TIMING_SDC=str(FLOW_DIR / "constraint.sdc"),
               TIMING_REPORTS=str(work))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "timing.tcl")],
               work / f"timing_{corner}.log", 600, env=env, cwd=work)
    figures = {}
    for key in ("setup_ns", "hold_ns", "power_w", "core_area_um2", "antenna_nets"):
        found = re.findall(rf"^timing {key} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"no {key} in the {corner} timing log")
        figures[key] = float(found[0])
    area = re.findall(r"^timing Design area ([\d.]+) um\^2", text, re.M)
    if len(area) != 1:
        raise FlowError(f"no design area in the {corner} timing log")
    figures["cell_area_um2"] = float(area[0])
    if "Warning: There" in (work / f"check_setup_{corner}.rpt").read_text():
        raise FlowError(f"check_setup is not clean at the {corner} corner, see check_setup_{corner}.rpt")
    return figures


IDLE_POWER_TCL = """\
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_DB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]
set_power_activity -global -activity 0 -duty 0.5
puts "idle power_w = [lindex [sta::design_power [sta::cmd_scene]] 3]"
exit 0
"""


def idle_power(results, work):
    """Power at tt after done: the clock network keeps its clock activity and every other net is held still.

    set_power_activity -global applies to every pin outside the clock network, so activity 0 leaves only
    the clock tree and the flip-flops' clock pins switching. Duty 0.5 stands for data held at either level.
    """
    script = work / "idle_power.tcl"
    script.write_text(IDLE_POWER_TCL)
    env = dict(os.environ,
               TIMING_LIB=str(pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBERTY["typical"]),
               TIMING_DB=str(results / "6_final.odb"),
               TIMING_SPEF=str(results / "6_final.spef"),
               TIMING_SDC=str(FLOW_DIR / "constraint.sdc"))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], work / "idle_power.log", 600,
               env=env, cwd=work)
    found = re.findall(r"^idle power_w = (\S+)$", text, re.M)
    if len(found) != 1:
        raise FlowError("no idle power in idle_power.log")
    return float(found[0])


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)

    start = time.monotonic()
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={orfs}",
         f"NUM_CORES={CORES}", "finish"],
        work / "orfs.log", 25 * 60)
    flow_minutes = (time.monotonic() - start) / 60

    results = orfs / "results" / PLATFORM / DESIGN / "base"
    reports = orfs / "reports" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    corners = {corner: time_corner(corner, results, work) for corner in LIBERTY}
    slacks = {f"{check}_{corner}_ns": corners[corner][f"{check}_ns"]
              for corner in ("slow", "fast") for check in ("setup", "hold")}
    drc = drc_count(reports / "5_route_drc.rpt")
    antenna = int(corners["slow"]["antenna_nets"])
    idle_w = idle_power(results, work)

    for name, value in slacks.items():
        print(f"{name} = {value:.3f}")
    print(f"slack_ns = {min(slacks.values()):.3f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    print(f"power_mw = {1e3 * corners['typical']['power_w']:.3f}")
    print(f"power_idle_mw = {1e3 * idle_w:.3f}")
    print(f"cell_area_um2 = {corners['typical']['cell_area_um2']:.0f}")
    print(f"core_area_um2 = {corners['typical']['core_area_um2']:.0f}")
    print(f"flow_minutes = {flow_minutes:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
