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
FREE_REGISTERS = 2                # the reset synchroniser, on the clock ahead of the gate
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
    for key in ("setup_ns", "hold_ns", "power_w", "core_area_um2", "antenna_nets",
                "clock_gates", "gated_registers", "free_registers"):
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

set_power_activity -input -activity 0 -duty 0.5
foreach gate [get_cells -hierarchical *] {
    if {[string match sky130_fd_sc_hd__dlclkp_* [get_property $gate ref_name]]} {
        set_power_activity -pins [get_pins [get_full_name $gate]/GATE] -activity 0 -duty 0
    }
}
set power [sta::design_power [sta::cmd_scene]]

set running 0
foreach pin [all_registers -clock_pins] {
    if {[lindex [get_property $pin activity] 0] > 0} {
        incr running
    }
}
puts "idle clock_pins_running = $running"
puts "idle power_w = [lindex $power 3]"
exit 0
"""


def idle_power(results, work):
    """Power estimate at tt after done, with the inputs held and the clock gate's enable low.

    A global activity would skip OpenSTA's propagation and give every clock pin the clock's own
    activity, gated or not, so the activities are propagated from the inputs and the gate's enable.
    The gated clock then has no activity, and only the gate and the registers ahead of it see the
    clock. Duty 0.5 stands for inputs held at either level.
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
    running = re.findall(r"^idle clock_pins_running = (\d+)$", text, re.M)
    if len(found) != 1 or len(running) != 1:
        raise FlowError("no idle power in idle_power.log")
    if int(running[0]) != FREE_REGISTERS:
        raise FlowError(f"the idle estimate left {running[0]} register clock pins switching, "
                        f"against {FREE_REGISTERS} ahead of the clock gate")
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
    gating = corners["slow"]
    if gating["clock_gates"] != 1 or gating["gated_registers"] == 0 or gating["free_registers"] != FREE_REGISTERS:
        raise FlowError(f"{gating['clock_gates']:.0f} clock gates, {gating['gated_registers']:.0f} registers "
                        f"behind them and {gating['free_registers']:.0f} on the clock port, against one gate "
                        f"and {FREE_REGISTERS} registers on the port")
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
    print(f"gated_registers = {gating['gated_registers']:.0f}")
    print(f"free_registers = {gating['free_registers']:.0f}")
    print(f"power_running_mw = {1e3 * corners['typical']['power_w']:.3f}")
    print(f"power_idle_estimate_mw = {1e3 * idle_w:.3f}")
    print(f"cell_area_um2 = {corners['typical']['cell_area_um2']:.0f}")
    print(f"core_area_um2 = {corners['typical']['core_area_um2']:.0f}")
    print(f"flow_minutes = {flow_minutes:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
