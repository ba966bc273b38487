"""System bench: the whole core on transistors from a supply ramp and reset, through the FSM's calibration, to the image.

Seeded offset devices sit beside the cells, standing in for mismatch, so that every cell needs its own
code. The same codes are first found by the DC search of the trim bench on the same circuit. The
calibration time is printed only when the FSM's eight codes agree with it within one LSB.

With --restart, RST_N falls again in the middle of the search and the figures are taken from the
second calibration, which must restore G from park and find the same codes.

The bench runs without mismatch, so the extracted array's parallel fingers are merged into one device
each, which leaves the circuit as it is and more than halves the run time.
"""

import os
import pathlib
import sys

import ganrz_bench as bench

sys.path.insert(0, str(bench.ROOT))
from ganrz import spectrum  # noqa: E402

# offsets in LSB units, from a fixed draw, and the reference's own
OFFSETS = [0, 3, 9, 1, 12, 5, 7, 2]
REFERENCE_OFFSET = 6

RELEASE = 200e-9              # reset release, after the start-up boost has charged VTERM and VR
STOP = 3.14e-6                # DONE near 2.9 us, then 100 ns for G and the balun to settle
RESTART = 1.6e-6              # reset again while cell 3 is searched, G parked
RESTART_RELEASE = 1.7e-6      # three FSM clocks later
WINDOW = 128e-9               # eight periods of the 6,2,2,6 pattern, 56 of the image
IMAGE_HZ = 437.5e6


def search_deck(header, netlist, flat):
    """Array, gate network and comparator parked as in the FSM's search, with the same offsets."""
    selects = " ".join(f"sel{cell}=0" for cell in range(bench.CELLS))
    lines = [
        "* Ganrz system bench, DC search",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{bench.ROOT}/benches/stimulus.sp"',
        f".param vpark=1 rpark=1e12 park=0 {selects}",
        "VDD vdd 0 {vdd}",
        *bench.lo_source(),
        "XGATE lo g 0 0 0 0 0 vdd 0 ganrz_gatenet",
        "VPARK gpark 0 {vpark}",
        "RPARK gpark g {rpark}",
        f"XARRAY vdd vdd cal calref g park {bench.array_ports()} vdd 0 ganrz_array",
        "XCOMP cal calref 0 park comp vdd 0 ganrz_comparator",
        "VPARKC park 0 {park*vdd}",
    ]
    lines += [f"VSWP{cell} swp{cell} 0 0" for cell in range(bench.CELLS)]
    lines += [f"VSWN{cell} swn{cell} 0 {{(1-sel{cell})*vdd}}" for cell in range(bench.CELLS)]
    lines += [f"VSEL{cell} sel{cell} 0 {{sel{cell}*vdd}}" for cell in range(bench.CELLS)]
    lines += bench.trim_sources()
    lines += bench.offset_devices("xarray", "g", OFFSETS, REFERENCE_OFFSET, flat)
    lines += [".control", "save v(g)", *bench.park_at_crest()]
    lines += bench.search_control("xarray", flat)
    lines += ["quit", ".endc", ".end"]
    return lines


def reset_source(restart):
    steps = [(0, "0"), (RELEASE, "0"), (RELEASE + 100e-12, "{vdd}")]
    if restart:
        steps += [(RESTART, "{vdd}"), (RESTART + 100e-12, "0"), (RESTART_RELEASE, "0"), (RESTART_RELEASE + 100e-12, "{vdd}")]
    return "VRST rsts 0 pwl(" + " ".join(f"{time:.5g} {level}" for time, level in steps) + ")"


def stop_time(restart):
    """End of the transient: the restart delays DONE by the time from the first release to the second."""
    return STOP + (RESTART_RELEASE - RELEASE if restart else 0)


def system_deck(header, netlist, flat, logic, restart):
    stop = stop_time(restart)
    data = " ".join(f"d{cell}" for cell in range(bench.CELLS - 1, -1, -1))
    lines = [
        "* Ganrz system bench, calibration and transmit",
        f'.include "{header}"',
        f'.include "{netlist}"',
        logic,
        f'.include "{bench.ROOT}/blocks/ganrz_core.sp"',
        f'.include "{bench.ROOT}/benches/balun.sp"',
        f'.include "{bench.ROOT}/benches/stimulus.sp"',
        "",
        "* supplies, ramped; the balun's centre tap has its own source",
        "VDD vdd 0 pwl(0 0 20n {vdd})",
        "VTAP tap 0 pwl(0 0 20n {vdd})",
        "",
        f"XCORE vdd 0 clk lo {data} rst_n outp outn done ganrz_core",
        "XBALUN outp outn tap rf ganrz_balun",
        "",
        "* LO, 50 ohm and a board DC block; troughs at odd nanoseconds",
        *bench.lo_source(),
        "",
        "* clock and reset through 50 ohm",
        "VCLK clks 0 pulse(0 {vdd} {clock_delay} 100p 100p 1.9n 4n)",
        "RCLK clks clk 50",
        reset_source(restart),
        "RRST rsts rst_n 50",
        "",
        "* the -3 dBFS fs/4 pattern 6,2,2,6: cells 0 and 1 always on, 2 to 5 toggling, 6 and 7 off",
        *bench.pattern_sources(),
    ]
    lines += bench.offset_devices("xcore.xarray", "xcore.g", OFFSETS, REFERENCE_OFFSET, flat)
    trims = " ".join(f"v(xcore.{bench.trim_node(cell, bit)})" for cell in range(bench.CELLS) for bit in range(bench.BITS))
    start = stop - 1e-9 - WINDOW
    lines += [
        "",
        "* ngspice lowers trtol to 1 for XSPICE devices, and the latch needs it: with xtrtol at 3, twelve",
        "* of forty decisions at ff went the wrong way, at up to 33 mV (design notes). KLU solves the matrix.",
        ".option klu",
        ".control",
        f"save v(vdd) v(rf) v(done) v(rst_n) v(xcore.g) v(xcore.xgate.vr) i(vdd) i(vtap) {trims}",
        f"tran 100p {stop:.4g}",
        f"meas tran t_release when v(rst_n)=0.9 rise={2 if restart else 1}",
        "meas tran t_done when v(done)=0.9 rise=1",
        "let cal_time = (t_done - t_release) * 1e6",
        "echo \"fsm_cal_time_us = $&cal_time\"",
        f"meas tran supply avg i(vdd) from={start:.5g} to={start + WINDOW:.5g}",
        f"meas tran tap avg i(vtap) from={start:.5g} to={start + WINDOW:.5g}",
        "let power = -(supply + tap) * v(vdd)[length(time) - 1] * 1e3",
        "echo \"power_mw = $&power\"",
    ]
    for cell in range(bench.CELLS):
        bits = " + ".join(f"{1 << bit}*(v(xcore.{bench.trim_node(cell, bit)})[length(time) - 1] gt 0.9)" for bit in range(bench.BITS))
        lines += [f"let code = {bits}", f"echo \"fsm_code_{cell} = $&code\""]
    lines += ["wrdata rf.txt v(rf)", "wrdata done.txt v(done)", "wrdata gate.txt v(xcore.g)", "wrdata replica.txt v(xcore.xgate.vr)", "quit", ".endc", ".end"]
    return lines


def logic_include(folder):
    """The logic block, with its d_cosim program linked into the run folder (ngspice lowers the case of sim_args)."""
    program = folder / "ganrz_cal.vvp"
    program.unlink(missing_ok=True)
    program.symlink_to(bench.ROOT / "build" / "ganrz_cal.vvp")
    text = (bench.ROOT / "blocks" / "ganrz_logic.sp").read_text().replace("$ROOT/build/ganrz_cal.vvp", "./ganrz_cal.vvp")
    (folder / "ganrz_logic.sp").write_text(text)
    return '.include "ganrz_logic.sp"'


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    restart = sys.argv[1:] == ["--restart"]
    if sys.argv[1:] not in ([], ["--restart"]):
        sys.exit(f"system bench: unknown arguments {sys.argv[1:]}")
    try:
        text = pathlib.Path(netlist).read_text()
        flat = bench.array_extracted(text)
        if flat and bench.without_mismatch(pathlib.Path(header).read_text()):
            merged, fingers, devices = bench.merge_fingers(text)
            netlist = folder / "merged.spice"
            netlist.write_text(merged)
            print(f"fingers_merged = {fingers}")
            print(f"merged_devices = {devices}")
        search = bench.run(folder, "search", search_deck(header, netlist, flat))
        expected = bench.codes_from(search)
        log = bench.run(folder, "system", system_deck(header, netlist, flat, logic_include(folder), restart))
        found = [int(bench.figure(log, f"fsm_code_{cell}")) for cell in range(bench.CELLS)]
        cal_time = bench.figure(log, "fsm_cal_time_us")
        power = bench.figure(log, "power_mw")

        times, rf = spectrum.read_table(folder / "rf.txt")
        _, done = spectrum.read_table(folder / "done.txt")
        _, gate = spectrum.read_table(folder / "gate.txt")
        _, replica = spectrum.read_table(folder / "replica.txt")
        stop = stop_time(restart) - 1e-9
        image = spectrum.tone(times, rf, stop - WINDOW, stop, IMAGE_HZ)
        # G against the replica level over the last unpark step, just before the gate is released
        high = [index for index, level in enumerate(done) if level > vdd / 2]
        if restart and high and times[high[0]] < RESTART_RELEASE:
            raise bench.BenchError("DONE rose before the restart")
        if not high or times[high[0]] + bench.PERIOD > stop - WINDOW:
            raise bench.BenchError("DONE did not rise before the transmit window")
        last_step = (times[high[0]] - 20e-9, times[high[0]] - 2e-9)
        _, at_done = spectrum.uniform(times, gate, *last_step, 256)
        _, settled = spectrum.uniform(times, replica, *last_step, 256)
        if restart:
            # G above its replica level just before the restart shows that the reset met a parked gate
            _, parked = spectrum.uniform(times, gate, RESTART - 16e-9, RESTART, 256)
            _, level = spectrum.uniform(times, replica, RESTART - 16e-9, RESTART, 256)
    except (bench.BenchError, spectrum.MeasurementError) as problem:
        sys.exit(f"system bench: {problem}")

    for cell in range(bench.CELLS):
        print(f"code_{cell} = {found[cell]}")
        print(f"search_code_{cell} = {expected[cell]}")
    spread = max(abs(a - b) for a, b in zip(found, expected))
    print(f"code_error_lsb = {spread}")
    if spread <= 1:
        print(f"cal_time_us = {cal_time:.5f}")
    print(f"image_dbm = {image.dbm():.4f}")
    print(f"power_mw = {power:.4f}")
    print(f"gate_error_mv = {abs(at_done.mean() - settled.mean()) * 1e3:.4f}")
    if restart:
        print(f"park_at_restart_mv = {(parked.mean() - level.mean()) * 1e3:.2f}")


if __name__ == "__main__":
    main()
