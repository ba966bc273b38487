"""Trim bench: the FSM's successive search on DC operating points, then every cell's charge per LO period.

The search holds G at the crest measured in a short transient and parks the array as the FSM does:
the reference and the cell under test on the mirror, every other cell into OUTN. The charges come
from one transient in which every cell runs and each in turn is steered onto OUTP for whole periods.
Each cell's crest current is also taken at DC, parked and in transmit, at its found code and at code 16,
to split a charge error into what the search left and what the crest-to-charge tracking added.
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

# Step limits. Against the 20 ps cap, a 50 ps cap moved G's crest by 0.06 mV and single cells' charge
# by 0.01 %. The step that the truncation error alone gives moved the charges by up to 3 % at ss.
CREST_STEP = "50p"
CHARGE_STEP = "50p"
# the search's own selection with tx = 0: VSEL to VDD, and the cell's OUTN switch off
SEARCH_SOURCES = {"vsel{cell}": (1, 0), "vswnp{cell}": (0, 1)}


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
        # on<cell> steers the cell onto OUTP at DC, for its crest current in transmit
        lines.append(f"VSWPD{cell} swp{cell} swpq{cell} {{on{cell}*vdd}}")
        lines.append(f"VSWP{cell} swpq{cell} 0 pwl({' '.join(on)})")
        lines.append(f"VSWNP{cell} swn{cell} swnp{cell} {{((1-tx)*(1-sel{cell})-on{cell})*vdd}}")
        lines.append(f"VSWN{cell} swnp{cell} 0 pwl({' '.join(off)})")
    return lines


def deck(header, netlist):
    selects = " ".join(f"sel{cell}=0 on{cell}=0" for cell in range(bench.CELLS))
    lines = [
        "* Ganrz trim search and charge per period",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{bench.ROOT}/benches/stimulus.sp"',
        f".param tx=0 park=0 vpark=1 rpark=1e12 {selects}",
        "VDD vdd 0 {vdd}",
        "",
        "* LO through 50 ohm and a board DC block",
        *bench.lo_source(),
        "XGATE lo g 0 0 0 0 0 vdd 0 ganrz_gatenet",
        "",
        "* stand-in for the park hold: G forced to the measured crest during the search",
        "VPARK gpark 0 {vpark}",
        "RPARK gpark g {rpark}",
        "",
        f"XARRAY outp outn calc calrefc g park {bench.array_ports()} vdd 0 ganrz_array",
        "XCOMP cal calref 0 park comp vdd 0 ganrz_comparator",
        "VICAL cal calc 0",
        "VICALREF calref calrefc 0",
        "VPARKC park 0 {park*vdd}",
        "* outputs held at VDD through ammeters: the balun's swing would add its displacement charge to the windows",
        "VAMP outp 0 {vdd}",
        "VOUTN outn 0 {vdd}",
    ]
    lines += [f"VSEL{cell} sel{cell} 0 {{sel{cell}*vdd}}" for cell in range(bench.CELLS)]
    lines += bench.trim_sources()
    lines += switch_sources()
    return lines


def charge_run(tag, max_step=CHARGE_STEP):
    lines = ["reset", "save i(vamp)", f"tran 20p {slot_start(len(ORDER)):.5g} 0 {max_step}"]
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


def crest_transmit(tag, flat):
    """Every cell's crest current onto OUTP at its present code, G held at the park level, the others on OUTN.

    The circuit must already be in transmit (tx = 1) with G held. A cell then goes onto OUTP with VSWPD
    at VDD and VSWNP at -VDD, both set by alter, so nothing is reloaded.
    """
    lines = ["save all", *bench.supply_variable()]
    for cell in range(bench.CELLS):
        lines += [f"alter vswpd{cell} dc = $supply", f"alter vswnp{cell} dc = -$supply", "op",
                  "let current = -i(vamp)", f"echo \"crest_tx_{tag}_{cell} = $&current\"",
                  f"echo \"n1_tx_{tag}_{cell} = $&v({bench.cell_node('xarray', f'xc{cell}', 'n1', flat)})\"",
                  f"alter vswpd{cell} dc = 0", f"alter vswnp{cell} dc = 0"]
    return lines


def parked(log, codes, name):
    """A figure echoed after the search's trials, at each cell's found code and at code 16 (its first trial).

    The found code is the trial of its lowest set bit, since every later trial was dropped. A cell at code 0
    had no trial there, and gives None.
    """
    first, found = [], []
    for cell, code in enumerate(codes):
        first.append(bench.figure(log, f"{name}_c{cell}_b{bench.BITS - 1}"))
        lowest = (code & -code).bit_length() - 1
        found.append(bench.figure(log, f"{name}_c{cell}_b{lowest}") if code else None)
    return found, first


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        extracted = bench.array_extracted(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    except bench.BenchError as problem:
        sys.exit(f"trim bench: {problem}")
    lines = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    lines += [".control", "save v(g) i(vamp) i(vical) i(vicalref)", *bench.park_at_crest(CREST_STEP, by_alter=True)]
    lines += bench.search_control("xarray", extracted, after_op=[
        "let current = i(vical)", "echo \"crest_park_c{cell}_b{bit} = $&current\"",
        "let current = i(vicalref)", "echo \"crest_ref_c{cell}_b{bit} = $&current\""], select_sources=SEARCH_SOURCES)
    # each charge run's reset also sets up the crest operating points after it, where G is held by alter
    lines += ["alterparam park = 0", "alterparam tx = 1", "alterparam rpark = 1e12"]
    lines += charge_run("trimmed")
    lines += ["alterparam rpark = 1e-3", "alter rpark = 1e-3"]
    lines += crest_transmit("trimmed", extracted)

    lines += [f"alterparam t{cell}_{bit} = {int(bit == bench.BITS - 1)}" for cell in range(bench.CELLS) for bit in range(bench.BITS)]
    lines += ["alterparam rpark = 1e12"]
    lines += charge_run("untrimmed")
    lines += ["alterparam rpark = 1e-3", "alter rpark = 1e-3"]
    lines += crest_transmit("untrimmed", extracted)
    lines += ["quit", ".endc", ".end"]
    try:
        log = bench.run(folder, "trim", lines)
        codes = bench.codes_from(log)
        charges = {tag: cells.read_figures(log, f"charge_{tag}_") for tag in ("trimmed", "untrimmed")}
        if any(len(values) != bench.CELLS for values in charges.values()):
            raise bench.BenchError("the transient did not measure every cell")
        worst, error = cells.worst_cell(charges["trimmed"])
        worst_untrimmed, error_untrimmed = cells.worst_cell(charges["untrimmed"])

        # crest currents, parked from the search's own trials and in transmit from the ops after it
        park, tx, reference, n1_park, n1_tx = {}, {}, {}, {}, {}
        park["trimmed"], park["untrimmed"] = parked(log, codes, "crest_park")
        reference["trimmed"], reference["untrimmed"] = parked(log, codes, "crest_ref")
        n1_park["trimmed"], n1_park["untrimmed"] = parked(log, codes, "n1")
        for tag in ("trimmed", "untrimmed"):
            tx[tag] = cells.read_figures(log, f"crest_tx_{tag}_")
            n1_tx[tag] = cells.read_figures(log, f"n1_tx_{tag}_")
            if len(tx[tag]) != bench.CELLS or len(n1_tx[tag]) != bench.CELLS:
                raise bench.BenchError(f"the transmit crest was not measured for every cell ({tag})")
        split = 0 not in codes
        if split:
            errors = {(name, tag): cells.errors_from_mean(values[tag])
                      for name, values in (("charge", charges), ("park", park), ("tx", tx)) for tag in values}
    except (bench.BenchError, cells.MatchingError) as problem:
        sys.exit(f"trim bench: {problem}")

    for line in log.splitlines():
        if line.startswith(("crest_v =", "n1_c")):
            print(line)
    for cell, code in enumerate(codes):
        print(f"code_{cell} = {code}")

    # Signed per-cell errors in percent of the mean of the eight cells: charge per period, crest current
    # parked on CAL (as the search compared it) and in transmit onto OUTP, and the N1 shift between the two.
    if split:
        for tag, suffix in (("trimmed", ""), ("untrimmed", "_untrimmed")):
            for cell in range(bench.CELLS):
                print(f"charge_error_c{cell}{suffix}_pct = {errors['charge', tag][cell]:.5f}")
                print(f"crest_error_c{cell}{suffix}_pct = {errors['park', tag][cell]:.5f}")
                print(f"crest_tx_error_c{cell}{suffix}_pct = {errors['tx', tag][cell]:.5f}")
                print(f"n1_shift_c{cell}{suffix}_mv = {(n1_tx[tag][cell] - n1_park[tag][cell]) * 1e3:.3f}")
            print(f"crest_error{suffix}_pct = {max(map(abs, errors['park', tag])):.5f}")
            # the reference against the mean cell, as the mirror saw them
            print(f"reference_crest{suffix}_pct = {(sum(reference[tag]) / sum(park[tag]) - 1) * 100:.5f}")
    else:
        print("trim bench: a cell found code 0, which no trial parked at, so the crest split is left out", file=sys.stderr)
    print(f"charge_error_pct = {error:.5f}")
    print(f"worst_cell = {worst}")
    print(f"charge_error_untrimmed_pct = {error_untrimmed:.5f}")
    print(f"worst_cell_untrimmed = {worst_untrimmed}")
    print(f"array_extracted = {int(extracted)}")


if __name__ == "__main__":
    main()
