"""Trim bench: the FSM's successive search on DC operating points, then every cell's charge per LO period.

The search holds G at the crest measured in a short transient and parks the array as the FSM does:
the reference and the cell under test on the mirror, every other cell into OUTN. The charges come
from one transient in which every cell runs and each in turn is steered onto OUTP for whole periods.
"""

import os
import pathlib
import sys

import ganrz_bench as bench

sys.path.insert(0, str(bench.ROOT))
from ganrz import cells  # noqa: E402

FIRST_TROUGH = 2e-9          # troughs of G fall at even nanoseconds
SETTLE_PERIODS = 10
SLOT = 3                      # periods a cell spends on OUTP; the middle one is measured, clear of the switching
EDGE = 100e-12
# G's DC level still drifts by a few millivolts after the LO starts (the gate capacitance rectifies
# and R_B C_C takes about 100 ns), so every cell is measured between two slots of cell 0 and
# taken as a ratio to their mean
ORDER = [0] + [slot for cell in range(1, bench.CELLS) for slot in (cell, 0)]


def slot_start(slot):
    return FIRST_TROUGH + (SETTLE_PERIODS + SLOT * slot) * bench.PERIOD


def switch_sources():
    """Park levels at DC (tx = 0); in the transient each cell alone on OUTP for its own slot of periods."""
    lines = []
    for cell in range(bench.CELLS):
        on, off = ["0 0"], ["0 {tx*vdd}"]
        for slot in (slot for slot, owner in enumerate(ORDER) if owner == cell):
            start = slot_start(slot) - EDGE / 2
            stop = start + SLOT * bench.PERIOD
            on += [f"{start:.5g} 0", f"{start + EDGE:.5g} {{tx*vdd}}", f"{stop:.5g} {{tx*vdd}}", f"{stop + EDGE:.5g} 0"]
            off += [f"{start:.5g} {{tx*vdd}}", f"{start + EDGE:.5g} 0", f"{stop:.5g} 0", f"{stop + EDGE:.5g} {{tx*vdd}}"]
        lines.append(f"VSWP{cell} swp{cell} 0 pwl({' '.join(on)})")
        lines.append(f"VSWNP{cell} swn{cell} swnp{cell} {{(1-tx)*(1-sel{cell})*vdd}}")
        lines.append(f"VSWN{cell} swnp{cell} 0 pwl({' '.join(off)})")
    return lines


def deck(header, netlist):
    selects = " ".join(f"sel{cell}=0" for cell in range(bench.CELLS))
    lines = [
        "* Ganrz trim search and charge per period",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{bench.ROOT}/benches/stimulus.sp"',
        f".param tx=0 park=0 vpark=1 rpark=1e12 {selects}",
        "VDD vdd 0 {vdd}",
        "",
        "* LO through 50 ohm and a board DC block",
        "VLO los 0 sin(0 {lo_emf} 500meg 0.5n 0 0)",
        "RLO los lob 50",
        "CLO lob lo {lo_dc_block}",
        "XGATE lo g 0 0 0 0 0 vdd 0 ganrz_gatenet",
        "",
        "* stand-in for the park hold: G forced to the measured crest during the search",
        "VPARK gpark 0 {vpark}",
        "RPARK gpark g {rpark}",
        "",
        f"XARRAY outp outn cal calref g park {bench.array_ports()} vdd 0 ganrz_array",
        "XCOMP cal calref 0 park comp vdd 0 ganrz_comparator",
        "VPARKC park 0 {park*vdd}",
        "* outputs held at VDD through ammeters: the balun's swing would add its displacement charge to the windows",
        "VAMP outp 0 {vdd}",
        "VOUTN outn 0 {vdd}",
    ]
    lines += [f"VSEL{cell} sel{cell} 0 {{sel{cell}*vdd}}" for cell in range(bench.CELLS)]
    lines += bench.trim_sources()
    lines += switch_sources()
    return lines


def charge_run(tag):
    lines = ["reset", f"tran 20p {slot_start(len(ORDER)):.5g}"]
    for slot, cell in enumerate(ORDER):
        start = slot_start(slot) + bench.PERIOD
        lines.append(f"meas tran q_s{slot} integ i(vamp) from={start:.5g} to={start + bench.PERIOD:.5g}")
    scale = " + ".join(f"q_s{slot}" for slot, owner in enumerate(ORDER) if owner == 0)
    lines.append(f"let scale = -({scale}) / {ORDER.count(0)}")
    lines.append(f"echo \"charge_{tag}_0 = $&scale\"")
    for slot in range(1, len(ORDER), 2):
        # the ammeter's current flows out of its positive node; the ratio takes care of the sign
        lines += [f"let charge = scale * 2 * q_s{slot} / (q_s{slot - 1} + q_s{slot + 1})",
                  f"echo \"charge_{tag}_{ORDER[slot]} = $&charge\""]
    return lines


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    lines = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    lines += [".control", "save v(g) i(vamp)",
              "tran 20p 40n", "meas tran crest max v(g) from=34n to=40n", "echo \"crest_v = $&crest\"",
              "alterparam vpark = $&crest", "alterparam rpark = 1e-3", "alterparam park = 1"]
    lines += bench.search_control("xarray", pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    lines += ["alterparam rpark = 1e12", "alterparam park = 0", "alterparam tx = 1"]
    lines += charge_run("trimmed")
    lines += [f"alterparam t{cell}_{bit} = {int(bit == bench.BITS - 1)}" for cell in range(bench.CELLS) for bit in range(bench.BITS)]
    lines += charge_run("untrimmed")
    lines += ["quit", ".endc", ".end"]
    try:
        log = bench.run(folder, "trim", lines)
        codes = bench.codes_from(log)
        trimmed = cells.read_figures(log, "charge_trimmed_")
        untrimmed = cells.read_figures(log, "charge_untrimmed_")
        if len(trimmed) != bench.CELLS or len(untrimmed) != bench.CELLS:
            raise bench.BenchError("the transient did not measure every cell")
        worst, error = cells.worst_cell(trimmed)
        worst_untrimmed, error_untrimmed = cells.worst_cell(untrimmed)
    except (bench.BenchError, cells.MatchingError) as problem:
        sys.exit(f"trim bench: {problem}")

    for line in log.splitlines():
        if line.startswith(("crest_v =", "n1_c")):
            print(line)
    for cell, code in enumerate(codes):
        print(f"code_{cell} = {code}")
    print(f"charge_error_pct = {error:.5f}")
    print(f"worst_cell = {worst}")
    print(f"charge_error_untrimmed_pct = {error_untrimmed:.5f}")
    print(f"worst_cell_untrimmed = {worst_untrimmed}")


if __name__ == "__main__":
    main()
