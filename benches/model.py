"""Model bench: the transistor runs that feed the model, the model itself, and the image on transistors."""

import json
import math
import os
import pathlib
import sys
import time

import numpy as np

import ganrz_bench as bench
import trim

sys.path.insert(0, str(bench.ROOT))
from ganrz import cells, model, spectrum  # noqa: E402

LO_HZ = 1 / bench.PERIOD
SAMPLE_HZ = LO_HZ / 2
IMAGE_HZ = 437.5e6
PATTERN = 16e-9                     # one period of 6,2,2,6
PULSE_POINTS = 128
PULSE_SLOT = max(slot for slot, owner in enumerate(trim.ORDER) if owner == 0)
NOISE_CELL = 0

EDGE_OFFSETS = [-150e-12, 0.0, 150e-12]
EDGE_CELL = 3
EDGE_RISE = 20e-9                   # G troughs before the data edges
EDGE_FALL = 28e-9
EDGE_STOP = 35e-9

BALUN_HZ = [433.5e6 + 0.5e6 * step for step in range(17)]
SETTLE_PROBE_HZ = 1e6
LO_START = 0.5e-9
WINDOW_PERIODS = 2


def trim_session(folder, header, netlist, flat):
    """Search, charges trimmed and at code 16, the pulse and the crest noise, all in one ngspice session."""
    lines = trim.deck(header, netlist)
    lines += ["* transresistance of 1 ohm on the OUTP ammeter, and an input source for .noise, which needs one with an AC value",
              "HSENSE sense 0 VAMP 1",
              "VNOISE noisein 0 dc 0 ac 1",
              "RNOISE noisein 0 1k"]
    lines += [".control", "save v(g) i(vamp)", *bench.park_at_crest(trim.CREST_STEP, by_alter=True)]
    lines += bench.search_control("xarray", flat, select_sources=trim.SEARCH_SOURCES)

    lines += ["alterparam park = 0", "alterparam tx = 1", "alterparam rpark = 1e12"]
    # the pulse shape is read from this run, so it keeps the 20 ps step
    lines += trim.charge_run("trimmed", max_step="20p")
    lines += ["wrdata pulse.txt i(vamp)"]

    # one cell onto OUTP with G held at the crest as DC; KLU must stay off for .noise
    lines += ["alterparam rpark = 1e-3", f"alterparam on{NOISE_CELL} = 1", "reset",
              f"noise v(sense) vnoise lin 1 {IMAGE_HZ:.6g} {IMAGE_HZ:.6g}",
              "let psd = onoise_spectrum ^ 2",
              "echo \"noise_psd = $&psd\"",
              f"alterparam on{NOISE_CELL} = 0", "alterparam rpark = 1e12"]

    lines += [f"alterparam t{cell}_{bit} = {int(bit == bench.BITS - 1)}" for cell in range(bench.CELLS) for bit in range(bench.BITS)]
    lines += trim.charge_run("untrimmed")
    lines += ["quit", ".endc", ".end"]
    return bench.run(folder, "search", lines)


def pulse_shape(folder, zero_delay):
    """One period of cell 0's current from its last slot, starting at the zero point."""
    times, current = spectrum.read_table(folder / "pulse.txt")
    start = trim.slot_start(PULSE_SLOT) + bench.PERIOD + zero_delay
    if start + bench.PERIOD > trim.slot_start(PULSE_SLOT) + trim.SLOT * bench.PERIOD - trim.EDGE:
        raise bench.BenchError("the pulse runs past the cell's slot")
    _, pulse = spectrum.uniform(times, -current, start, start + bench.PERIOD, PULSE_POINTS)
    return pulse


def data_edge(trough, before, after):
    """A data step half a clock period ahead of the clock edge that moves the switches after a trough."""
    change = trough * 1e9 - 6
    return f"{{clock_delay+{change:g}n}} {before} {{clock_delay+{change + 0.1:g}n}} {after}"


def edge_deck(header, netlist):
    lines = [
        "* Ganrz model bench, data edge of one cell about the zero point",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{bench.ROOT}/benches/stimulus.sp"',
        ".param shift=0",
        ".option reltol=1e-4",
        "VDD vdd 0 {vdd}",
        "",
        "* LO through 50 ohm and a board DC block, gate network in transmit",
        *bench.lo_source(),
        "XGATE lo g 0 0 0 0 0 vdd 0 ganrz_gatenet",
        "",
        "* clock through 50 ohm, shifted about its typical phase",
        "VCLK clks 0 pulse(0 {vdd} {clock_delay+shift} 100p 100p 1.9n 4n)",
        "RCLK clks clk 50",
        "",
        f"* cell {EDGE_CELL} onto OUTP after the trough at {EDGE_RISE * 1e9:g} ns and back after {EDGE_FALL * 1e9:g} ns, the others into OUTN",
        f"VD{EDGE_CELL} dsrc 0 pwl(0 0 {data_edge(EDGE_RISE, 0, '{vdd}')} {data_edge(EDGE_FALL, '{vdd}', 0)})",
        "RD dsrc dedge 50",
    ]
    data = " ".join("dedge" if cell == EDGE_CELL else "0" for cell in range(bench.CELLS - 1, -1, -1))
    lines += [f"XDRIVERS clk {data} 0 {bench.nodes('sel', bench.CELLS)} {bench.nodes('swp', bench.CELLS)} "
              f"{bench.nodes('swn', bench.CELLS)} vdd 0 ganrz_drivers",
              f"XARRAY outp outn cal cal g 0 {bench.array_ports()} vdd 0 ganrz_array",
              "RCAL cal vdd 1k",
              "* outputs held at VDD through ammeters, so no displacement current of the output swing enters the windows",
              "VAMP outp 0 {vdd}",
              "VOUTN outn 0 {vdd}"]
    lines += [f"VSEL{cell} sel{cell} 0 0" for cell in range(bench.CELLS)]
    lines += bench.trim_sources()
    # a reset drops the save list, so it is given again before each run
    saved = f"i(vamp) v(swp{EDGE_CELL}) v(swn{EDGE_CELL})"
    lines += [".control"]
    for index, offset in enumerate(EDGE_OFFSETS):
        lines += [f"alterparam shift = {offset:.4g}", "reset", f"save {saved}", f"tran 20p {EDGE_STOP:.4g} 0 20p",
                  f"wrdata edge{index}.txt {saved}"]
    lines += ["quit", ".endc", ".end"]
    return lines


def charge(times, current, start, stop):
    grid = np.linspace(start, stop, max(2, int(round((stop - start) / 1e-12)) + 1))
    return np.trapezoid(np.interp(grid, times, current), grid)


def crossing(times, difference, after, rising):
    """First time after a given one at which a waveform crosses zero in the given direction."""
    sign = 1 if rising else -1
    index = np.flatnonzero((times[:-1] >= after) & (sign * difference[:-1] < 0) & (sign * difference[1:] >= 0))
    if index.size == 0:
        raise bench.BenchError(f"the switch pair does not cross after {after * 1e9:g} ns")
    first = index[0]
    fraction = difference[first] / (difference[first] - difference[first + 1])
    return times[first] + fraction * (times[first + 1] - times[first])


def steady(times, current, start, stop, direction):
    """Charge over a part of a period taken from the neighbouring steady periods on one side.

    Two periods are extrapolated to the part's own time, which removes the linear drift of G's mean.
    """
    period = direction * bench.PERIOD
    return (2 * charge(times, current, start + period, stop + period)
            - charge(times, current, start + 2 * period, stop + 2 * period))


def edge_curve(folder):
    """The switch crossing after G's trough at zero offset, and each offset's edge charge as a fraction of a period's."""
    runs = [spectrum.read_table(folder / f"edge{index}.txt", columns=6) for index in range(len(EDGE_OFFSETS))]
    times, _, _, swp, _, swn = runs[EDGE_OFFSETS.index(0.0)]
    rise_delay = crossing(times, swp - swn, EDGE_RISE, True) - EDGE_RISE
    fall_delay = crossing(times, swp - swn, EDGE_FALL, False) - EDGE_FALL
    zero = (rise_delay + fall_delay) / 2
    period = bench.PERIOD

    rise, fall = [], []
    for times, current, *_ in runs:
        current = -current
        per_period = (charge(times, current, EDGE_RISE + 1.5 * period, EDGE_RISE + 2.5 * period)
                      - charge(times, current, EDGE_RISE - 2.5 * period, EDGE_RISE - 1.5 * period))
        if per_period <= 0:
            raise bench.BenchError("the edge runs give no charge per period")
        # ideal: steady off current up to the zero point and steady on current after it (the reverse for a fall)
        for trough, found in ((EDGE_RISE, rise), (EDGE_FALL, fall)):
            first, switch, last = trough - period / 2, trough + zero, trough + 1.5 * period
            ideal = steady(times, current, first, switch, -1) + steady(times, current, switch, last, 1)
            found.append((charge(times, current, first, last) - ideal) / per_period)
    return zero, rise_delay, fall_delay, rise, fall


def image_deck(header, netlist, codes):
    lines = [
        "* Ganrz model bench, balun transfer and the fs/4 image with the found codes",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{bench.ROOT}/benches/balun.sp"',
        f'.include "{bench.ROOT}/benches/stimulus.sp"',
        ".param output_ac=0.5 gate_ac=0",
        "VDD vdd 0 {vdd}",
        "VTAP tap 0 {vdd}",
        "XBALUN outp outn tap rf ganrz_balun",
        "",
        "* LO through 50 ohm and a board DC block, gate network in transmit",
        *bench.lo_source(),
        "XGATE lo g 0 0 0 0 0 vdd 0 ganrz_gatenet",
        "",
        "* clock through 50 ohm",
        "VCLK clks 0 pulse(0 {vdd} {clock_delay} 100p 100p 1.9n 4n)",
        "RCLK clks clk 50",
        "",
        "* the -3 dBFS fs/4 pattern 6,2,2,6: cells 0 and 1 always on, 2 to 5 toggling, 6 and 7 off",
        *bench.pattern_sources(),
    ]
    lines += [f"XDRIVERS clk {bench.nodes('d', bench.CELLS)} 0 {bench.nodes('sel', bench.CELLS)} "
              f"{bench.nodes('swp', bench.CELLS)} {bench.nodes('swn', bench.CELLS)} vdd 0 ganrz_drivers",
              f"XARRAY outp outn cal cal g 0 {bench.array_ports()} vdd 0 ganrz_array",
              "RCAL cal vdd 1k"]
    lines += [f"VSEL{cell} sel{cell} 0 0" for cell in range(bench.CELLS)]
    lines += bench.trim_sources(codes)
    lines += [
        "",
        "* AC probes, zero in the transient: half an ampere drawn from OUTP and half pushed into OUTN make",
        "* i(OUTP) - i(OUTN) = 1 A; the gate probe gives G's admittance for the settling time constant",
        "IDIFF outp outn dc 0 ac {output_ac}",
        "IGATE 0 g dc 0 ac {gate_ac}",
        ".option klu",
        ".control",
        "save v(rf) v(g) v(xgate.vr) i(vtap)",
        f"ac lin {len(BALUN_HZ)} {BALUN_HZ[0]:.6g} {BALUN_HZ[-1]:.6g}",
        "let transfer_real = real(v(rf))",
        "let transfer_imag = imag(v(rf))",
        "wrdata balun.txt transfer_real transfer_imag",
        "alterparam output_ac = 0", "alterparam gate_ac = 1", "reset",
        f"ac lin 1 {SETTLE_PROBE_HZ:.6g} {SETTLE_PROBE_HZ:.6g}",
        "let admittance = 1 / v(g)",
        "let resistance = 1 / real(admittance)",
        f"let capacitance = imag(admittance) / {2 * math.pi * SETTLE_PROBE_HZ:.8g}",
        "let tau = resistance * capacitance",
        "echo \"settle_r = $&resistance\"",
        "echo \"settle_c = $&capacitance\"",
        "echo \"settle_tau = $&tau\"",
        f"let start = {PATTERN:.4g} * ceil(({LO_START:.4g} + 3 * tau) / {PATTERN:.4g})",
        # a nanosecond past the window, so that its end lies inside the waveform
        f"let stop = start + {WINDOW_PERIODS * PATTERN:.4g} + 1n",
        "echo \"window_start = $&start\"",
        "alterparam gate_ac = 0", "reset",
        "save v(rf) v(g) v(xgate.vr) i(vtap)",
        "tran 50p $&stop",
        "wrdata image.txt v(rf) v(g) v(xgate.vr) i(vtap)",
        "quit", ".endc", ".end",
    ]
    return lines


def balun_transfer(folder):
    frequencies, real, check, imag = spectrum.read_table(folder / "balun.txt", columns=4)
    if len(frequencies) != len(BALUN_HZ) or np.any(frequencies != check):
        raise bench.BenchError("the balun's AC run did not give every frequency")
    return frequencies, real, imag


def image_window(folder, log):
    """Over whole pattern periods after G has settled: the image at RF, G's mean against VR's, and the eight cells' charge per period."""
    start = bench.figure(log, "window_start")
    stop = start + WINDOW_PERIODS * PATTERN
    times, rf, _, gate, _, replica, _, tap = spectrum.read_table(folder / "image.txt", columns=8)
    image = spectrum.tone(times, rf, start, stop, IMAGE_HZ)
    _, gate = spectrum.uniform(times, gate, start, stop, 4096)
    _, replica = spectrum.uniform(times, replica, start, stop, 4096)
    _, tap = spectrum.uniform(times, tap, start, stop, 4096)
    return image.dbm(), abs(gate.mean() - replica.mean()) * 1e3, -tap.mean() * bench.PERIOD


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    seconds = {}
    try:
        flat = bench.array_extracted(pathlib.Path(netlist).read_text())

        begin = time.monotonic()
        log = trim_session(folder, header, netlist, flat)
        codes = bench.codes_from(log)
        charges = {tag: cells.read_figures(log, f"charge_{tag}_") for tag in ("trimmed", "untrimmed")}
        if any(len(values) != bench.CELLS or min(values) <= 0 for values in charges.values()):
            raise bench.BenchError("the charge transient did not give every cell a positive charge")
        noise_psd = bench.figure(log, "noise_psd")
        if not math.isfinite(noise_psd) or noise_psd <= 0:
            raise bench.BenchError(f"the crest noise is not a positive number: {noise_psd}")
        seconds["search"] = time.monotonic() - begin

        begin = time.monotonic()
        bench.run(folder, "edge", edge_deck(header, netlist))
        zero_delay, rise_delay, fall_delay, rise, fall = edge_curve(folder)
        pulse = pulse_shape(folder, zero_delay)
        duty = pulse.mean() / pulse.max()
        seconds["edge"] = time.monotonic() - begin

        begin = time.monotonic()
        log = bench.run(folder, "image", image_deck(header, netlist, codes))
        frequencies, transfer_real, transfer_imag = balun_transfer(folder)
        tau = bench.figure(log, "settle_tau")
        if not 0 < tau < 1e-6:
            raise bench.BenchError(f"G's settling time constant is implausible: {tau} s")
        image_transistor, gate_error, settled_charge = image_window(folder, log)
        seconds["image"] = time.monotonic() - begin

        # The charge transients run while G's mean is still a few millivolts from VR, which reads the
        # charges a few percent low. Both sets are scaled so that the trimmed cells add up to the
        # settled image run's charge per period, and keep their ratios from the trim transient.
        scale = settled_charge / sum(charges["trimmed"])
        charges = {tag: [value * scale for value in values] for tag, values in charges.items()}

        parameters = {
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "seed": int(os.environ.get("SIGNOFF_SEED", "0")),
            "array": "extracted" if flat else "schematic",
            "lo_hz": LO_HZ,
            "sample_hz": SAMPLE_HZ,
            "charge_trimmed_c": charges["trimmed"],
            "charge_untrimmed_c": charges["untrimmed"],
            "codes": codes,
            "pulse": {"period_s": bench.PERIOD, "current_a": pulse.tolist()},
            "edge": {"offset_s": EDGE_OFFSETS, "rise_fraction": rise, "fall_fraction": fall},
            "noise": {"frequency_hz": IMAGE_HZ, "current_psd_a2_hz": noise_psd, "duty": duty},
            "balun": {"frequency_hz": frequencies.tolist(), "transfer_real_ohm": transfer_real.tolist(),
                      "transfer_imag_ohm": transfer_imag.tolist()},
            "image_transistor_dbm": image_transistor,
        }
        path = folder / "model_parameters.json"
        path.write_text(json.dumps(parameters, indent=1) + "\n")

        begin = time.monotonic()
        figures = model.figures(model.load_parameters(path))
        seconds["model"] = time.monotonic() - begin
    except (bench.BenchError, cells.MatchingError, spectrum.MeasurementError, ValueError) as problem:
        sys.exit(f"model bench: {problem}")

    for cell, code in enumerate(codes):
        print(f"code_{cell} = {code}")
    for tag in ("trimmed", "untrimmed"):
        _, error = cells.worst_cell(charges[tag])
        print(f"charge_error_{tag}_pct = {error:.5f}")
    print(f"zero_delay_ps = {zero_delay * 1e12:.1f}")
    print(f"rise_crossing_ps = {rise_delay * 1e12:.1f}")
    print(f"fall_crossing_ps = {fall_delay * 1e12:.1f}")
    print(f"duty = {duty:.5f}")
    print(f"charge_scale = {scale:.5f}")
    print(f"noise_psd_a2_hz = {noise_psd:.5g}")
    for offset, up, down in zip(EDGE_OFFSETS, rise, fall):
        name = f"{'m' if offset < 0 else 'p'}{abs(offset) * 1e12:.0f}ps"
        print(f"edge_rise_{name}_pct = {up * 100:.5f}")
        print(f"edge_fall_{name}_pct = {down * 100:.5f}")
    print(f"settle_tau_ns = {tau * 1e9:.3f}")
    print(f"gate_mean_error_mv = {gate_error:.4f}")
    print(f"image_transistor_dbm = {image_transistor:.4f}")
    print(f"array_extracted = {int(flat)}")
    for part, value in seconds.items():
        print(f"{part}_seconds = {value:.1f}")

    for name in ("sndr_db", "sfdr_db", "sndr_untrimmed_db", "sfdr_untrimmed_db",
                 "sndr_shaped_db", "sfdr_shaped_db", "sndr_shaped_untrimmed_db", "sfdr_shaped_untrimmed_db",
                 "image_model_dbm"):
        print(f"{name} = {figures[name]:.4f}")
    # samples the modulator clamped, summed over the tone sweep's records, which both modes and both charge sets share
    print(f"clipped_samples = {figures['clipped_samples']}")
    print(f"thermal_snr_estimate_db = {figures['thermal_snr_db']:.4f}")
    signed = figures["image_model_dbm"] - image_transistor
    print(f"image_error_signed_db = {signed:.4f}")
    # a figure taken before G has settled is not like for like, so the row is left without one
    if gate_error <= 1:
        print(f"image_error_db = {abs(signed):.4f}")


if __name__ == "__main__":
    main()
