"""Flow bench: ganrz_digital through the stock OpenROAD flow on sky130hd, then timed at the slow and fast corners."""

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
DESIGN = "ganrz_digital"
CORES = 2

# Flip-flops on the free-running clock, by name after the flow. The selector is kept as its own module
# through synthesis, so its reset synchroniser stays apart from the sequencer's. Flattened, Yosys merged
# the two identical synchronisers into one pair.
FREE_GROUPS = {
    "the sequencer's reset synchroniser": (r"sequencer\.reset_sync\[[01]\]", 2),
    "the selector's reset synchroniser": (r"selector/reset_sync\[[01]\]", 2),
    "the selector's pointers and phases": (r"selector/(waiting_)?(pointer\[[0-2]\]|phase)", 8),
    "the selector's data": (r"selector/d\[[0-7]\]", 8),
}
FREE_REGISTERS = sum(count for _, count in FREE_GROUPS.values())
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


def free_register_problems(names):
    """What is wrong with the flip-flops found on the free-running clock, against FREE_GROUPS; empty when nothing."""
    counts = dict.fromkeys(FREE_GROUPS, 0)
    problems = []
    for name in names:
        plain = name.replace("\\", "")
        groups = [group for group, (pattern, _) in FREE_GROUPS.items() if re.match(rf"{pattern}\$", plain)]
        if groups:
            counts[groups[0]] += 1
        else:
            problems.append(f"{plain} is on the clock port")
    for group, (_, count) in FREE_GROUPS.items():
        if counts[group] != count:
            problems.append(f"{counts[group]} flip-flops of {group} on the clock port, against {count}")
    return problems


def liberty(corner):
    return str(pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBERTY[corner])


def time_corner(corner, results, work):
    """One openroad session with only this corner's Liberty loaded, on the routed design and its extraction."""
    env = dict(os.environ,
               TIMING_CORNER=corner,
               TIMING_LIB=liberty(corner),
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
    figures["free_register_names"] = re.findall(r"^timing free_register = (\S+)$", text, re.M)
    if "Warning: There" in (work / f"check_setup_{corner}.rpt").read_text():
        raise FlowError(f"check_setup is not clean at the {corner} corner, see check_setup_{corner}.rpt")
    return figures


POWER_KEYS = ("selector_cells", "selector_area_um2", "idle_clock_pins_running", "idle_w",
              "thermometer_clock_pins_running", "thermometer_w", "thermometer_selector_w",
              "shaped_clock_pins_running", "shaped_w", "shaped_selector_w")


def power_figures(text):
    """The figures that power.tcl prints, each exactly once."""
    figures = {}
    for key in POWER_KEYS:
        found = re.findall(rf"^power {key} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"no {key} in power.log")
        figures[key] = float(found[0])
    return figures


def logic_power(results, work):
    """Power estimates at tt after calibration, with the clock gate's enable low: every input held, and
    the selector running in each mode. Only the selector's and the synchronisers' clock pins may switch."""
    env = dict(os.environ,
               TIMING_LIB=liberty("typical"),
               TIMING_DB=str(results / "6_final.odb"),
               TIMING_SPEF=str(results / "6_final.spef"),
               TIMING_SDC=str(FLOW_DIR / "constraint.sdc"))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "power.tcl")], work / "power.log", 600,
               env=env, cwd=work)
    figures = power_figures(text)
    for estimate in ("idle", "thermometer", "shaped"):
        running = figures[f"{estimate}_clock_pins_running"]
        if running != FREE_REGISTERS:
            raise FlowError(f"the {estimate} estimate left {running:.0f} register clock pins switching, "
                            f"against {FREE_REGISTERS} on the free-running clock")
    return figures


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
    problems = free_register_problems(gating["free_register_names"])
    if problems:
        raise FlowError("; ".join(problems))
    slacks = {f"{check}_{corner}_ns": corners[corner][f"{check}_ns"]
              for corner in ("slow", "fast") for check in ("setup", "hold")}
    drc = drc_count(reports / "5_route_drc.rpt")
    antenna = int(corners["slow"]["antenna_nets"])
    power = logic_power(results, work)

    for name, value in slacks.items():
        print(f"{name} = {value:.3f}")
    print(f"slack_ns = {min(slacks.values()):.3f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    print(f"gated_registers = {gating['gated_registers']:.0f}")
    print(f"free_registers = {gating['free_registers']:.0f}")
    print(f"power_running_mw = {1e3 * corners['typical']['power_w']:.3f}")
    print(f"power_idle_estimate_mw = {1e3 * power['idle_w']:.3f}")
    for mode in ("thermometer", "shaped"):
        print(f"power_{mode}_mw = {1e3 * power[f'{mode}_w']:.3f}")
        print(f"selector_power_{mode}_mw = {1e3 * power[f'{mode}_selector_w']:.3f}")
    print(f"cell_area_um2 = {corners['typical']['cell_area_um2']:.0f}")
    print(f"selector_cell_area_um2 = {power['selector_area_um2']:.0f}")
    print(f"core_area_um2 = {corners['typical']['core_area_um2']:.0f}")
    print(f"flow_minutes = {flow_minutes:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
