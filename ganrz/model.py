"""Behavioural model of the Ganrz core at the 437.5 MHz image."""

import dataclasses
import itertools
import json
import math
import sys

import numpy as np

from ganrz.selection import CELLS, MODES, select, thermometer
from ganrz.spectrum import MeasurementError

MID_LEVEL = CELLS // 2
AMPLITUDE = MID_LEVEL * 10 ** (-3 / 20)          # -3 dBFS, in levels
BAND_CENTRE_HZ = 437.5e6
BAND_HALF_WIDTH_HZ = 2e6
JITTER_S = 1e-12
# in-loop dither d = (1 + z^-2)^order r, r uniform within +-DITHER_LSB
DITHER_KINDS = {"uniform": 0, "notch": 1, "notch2": 2}
# The dither's own zeros at f_s/4 add to the loop's 1 + z^-2, so its in-band part is shaped at least
# twice and costs almost no SNDR, while its full-band part still breaks the limit cycles.
DITHER_KIND = "notch"
# The dither sweep's pick: margin on both stretch rows with rare clips, about one sample in 50 000 at
# -3 dBFS, whose error E carries to the shaping like the rest.
DITHER_LSB = 0.35
LOAD_OHM = 50.0
# Long enough that a cell's harmonic reads its own level. Shorter records add modulator lines to its bin,
# by about 2 dB at 2^15; with either shaped dither the level holds within 0.4 dB from 2^18 to 2^20.
RECORD_SAMPLES = 2 ** 18
OFFSETS_HZ = tuple(float(offset) for offset in np.linspace(-1.95e6, 1.95e6, 13))
PHASES_DEG = (0.0, 45.0)
IMAGE_PATTERN = (6, 2, 2, 6)


class ParameterError(ValueError):
    """The parameter file cannot feed the model."""


@dataclasses.dataclass(frozen=True)
class Parameters:
    lo_hz: float
    sample_hz: float
    charge_trimmed: np.ndarray          # C per LO period, one a cell
    charge_untrimmed: np.ndarray
    pulse_current: np.ndarray           # one cell over one LO period from the zero point, shape only
    edge_offset: np.ndarray             # s about the zero point
    rise_fraction: np.ndarray
    fall_fraction: np.ndarray
    noise_psd: float                    # one cell at the crest, A^2/Hz
    noise_duty: float
    balun_frequency: np.ndarray
    balun_transfer: np.ndarray          # ohm, complex
    image_transistor_dbm: float = math.nan
    corner: str = ""
    seed: int = 0
    array: str = ""
    codes: tuple = ()

    @property
    def periods_per_sample(self):
        return round(self.lo_hz / self.sample_hz)


def ideal_parameters(charge=0.85e-12, noise_psd=0.0):
    """Equal cells with the budget's pulse (square law over half a period), ideal edges and a flat 100 ohm balun."""
    lo_hz = 500e6
    phase = 2 * np.pi * np.arange(64) / 64
    pulse = np.clip(-np.cos(phase), 0, None) ** 2
    charges = np.full(CELLS, charge)
    return Parameters(
        lo_hz=lo_hz, sample_hz=lo_hz / 2,
        charge_trimmed=charges, charge_untrimmed=charges, pulse_current=pulse,
        edge_offset=np.array([-150e-12, 0.0, 150e-12]), rise_fraction=np.zeros(3), fall_fraction=np.zeros(3),
        noise_psd=noise_psd, noise_duty=0.25,
        balun_frequency=np.array([430e6, 437.5e6, 445e6]), balun_transfer=np.full(3, 25 * math.sqrt(2), complex),
        corner="ideal", array="ideal")


# parameter file

def _field(table, key, where):
    if not isinstance(table, dict):
        raise ParameterError(f"{where or 'the file'} is not a JSON object")
    if key not in table:
        raise ParameterError(f"{where}{key} is missing")
    return table[key]


def _real(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"{name} must be positive, got {value!r}")
    return float(value)


def _reals(value, name, length=None, at_least=None, positive=False):
    if not isinstance(value, list):
        raise ParameterError(f"{name} is not a list")
    if length is not None and len(value) != length:
        raise ParameterError(f"{name} holds {len(value)} values, expected {length}")
    if at_least is not None and len(value) < at_least:
        raise ParameterError(f"{name} holds {len(value)} values, expected at least {at_least}")
    return np.array([_real(item, f"{name}[{index}]", positive) for index, item in enumerate(value)])


def _increasing(values, name):
    if np.any(np.diff(values) <= 0):
        raise ParameterError(f"{name} must increase")
    return values


def load_parameters(path):
    """Read the model bench's parameter file, refusing anything incomplete or not finite."""
    try:
        with open(path) as file:
            tree = json.load(file)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None

    def get(key, table=tree, where=""):
        return _field(table, key, where)

    lo_hz = _real(get("lo_hz"), "lo_hz", positive=True)
    sample_hz = _real(get("sample_hz"), "sample_hz", positive=True)
    if abs(lo_hz / sample_hz - 2) > 1e-9:
        raise ParameterError(f"the model takes two LO periods a sample, got lo_hz/sample_hz = {lo_hz / sample_hz:g}")

    codes = get("codes")
    if (not isinstance(codes, list) or len(codes) != CELLS
            or not all(isinstance(code, int) and not isinstance(code, bool) and 0 <= code <= 31 for code in codes)):
        raise ParameterError(f"codes must be {CELLS} integers from 0 to 31, got {codes!r}")

    pulse = get("pulse")
    period = _real(get("period_s", pulse, "pulse."), "pulse.period_s", positive=True)
    if abs(period * lo_hz - 1) > 1e-6:
        raise ParameterError(f"pulse.period_s is {period:g} s, not one LO period")
    current = _reals(get("current_a", pulse, "pulse."), "pulse.current_a", at_least=32)
    if current.sum() <= 0:
        raise ParameterError("pulse.current_a carries no charge")

    edge = get("edge")
    offset = _increasing(_reals(get("offset_s", edge, "edge."), "edge.offset_s", at_least=3), "edge.offset_s")
    if not offset[0] <= 0 <= offset[-1]:
        raise ParameterError("edge.offset_s must include the zero point")
    rise = _reals(get("rise_fraction", edge, "edge."), "edge.rise_fraction", length=len(offset))
    fall = _reals(get("fall_fraction", edge, "edge."), "edge.fall_fraction", length=len(offset))

    noise = get("noise")
    _real(get("frequency_hz", noise, "noise."), "noise.frequency_hz", positive=True)
    psd = _real(get("current_psd_a2_hz", noise, "noise."), "noise.current_psd_a2_hz", positive=True)
    duty = _real(get("duty", noise, "noise."), "noise.duty", positive=True)
    if duty > 1:
        raise ParameterError(f"noise.duty must lie in (0, 1], got {duty!r}")

    balun = get("balun")
    frequency = _increasing(_reals(get("frequency_hz", balun, "balun."), "balun.frequency_hz", at_least=3,
                                   positive=True), "balun.frequency_hz")
    low, high = BAND_CENTRE_HZ - BAND_HALF_WIDTH_HZ, BAND_CENTRE_HZ + BAND_HALF_WIDTH_HZ
    if frequency[0] > low or frequency[-1] < high:
        raise ParameterError(f"balun.frequency_hz must span {low:g} to {high:g} Hz")
    real = _reals(get("transfer_real_ohm", balun, "balun."), "balun.transfer_real_ohm", length=len(frequency))
    imaginary = _reals(get("transfer_imag_ohm", balun, "balun."), "balun.transfer_imag_ohm", length=len(frequency))
    if np.any(np.hypot(real, imaginary) == 0):
        raise ParameterError("the balun transfer is zero at a listed frequency")

    corner = get("corner")
    array = get("array")
    if not isinstance(corner, str) or array not in ("extracted", "schematic"):
        raise ParameterError(f"corner must be text and array 'extracted' or 'schematic', got {corner!r}, {array!r}")
    seed = get("seed")
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise ParameterError(f"seed is not an integer: {seed!r}")

    return Parameters(
        lo_hz=lo_hz, sample_hz=sample_hz,
        charge_trimmed=_reals(get("charge_trimmed_c"), "charge_trimmed_c", length=CELLS, positive=True),
        charge_untrimmed=_reals(get("charge_untrimmed_c"), "charge_untrimmed_c", length=CELLS, positive=True),
        pulse_current=current, edge_offset=offset, rise_fraction=rise, fall_fraction=fall,
        noise_psd=psd, noise_duty=duty,
        balun_frequency=frequency, balun_transfer=real + 1j * imaginary,
        image_transistor_dbm=_real(get("image_transistor_dbm"), "image_transistor_dbm"),
        corner=corner, seed=seed, array=array, codes=tuple(codes))


# modulator

def dither(samples, amplitude_lsb=DITHER_LSB, kind=DITHER_KIND, seed=1):
    """d[n] from r[n], seeded and uniform within +-amplitude: r itself, or r shaped by 1 + z^-2 once or twice."""
    order = DITHER_KINDS[kind]
    rng = np.random.default_rng(seed)
    d = rng.uniform(-amplitude_lsb, amplitude_lsb, samples + 2 * order)
    for _ in range(order):
        d = d[2:] + d[:-2]
    return d


def quantise(signal, dither_sequence):
    """Nine-level band-pass error feedback, V = U + (1 + z^-2) E, as levels 0 to 8, and the clipped samples.

    E = D + Q, so the quantiser sees u[n] + d[n] + d[n-2] + q[n-2]. A sample is clipped when the
    level it wants lies outside 0 to 8; the clamp's extra error stays in E and is shaped with it.
    Rows of a two-dimensional signal are separate records, each with its own clip count.
    """
    signal = np.asarray(signal, float)
    records = np.atleast_2d(signal)
    dithers = np.atleast_2d(np.asarray(dither_sequence, float))
    count, samples = records.shape
    pairs = -(-samples // 2)

    # The error fed back is two samples old, so the even and the odd samples form two separate
    # first-order loops, and every loop of every record steps together. An odd record gets one
    # padding sample at mid level, which is dropped again at the end.
    def lanes(values, padding):
        padded = np.full((count, 2 * pairs), float(padding))
        padded[:, :samples] = values
        return np.ascontiguousarray(padded.reshape(count, pairs, 2).transpose(1, 0, 2))

    inputs, offsets = lanes(records, MID_LEVEL), lanes(dithers, 0.0)
    wanted_levels = np.empty_like(inputs)
    levels = np.empty_like(inputs)
    wanted, error = np.zeros((count, 2)), np.zeros((count, 2))

    # Without dither the loop idle-tones, giving 47.7 dB SNDR at the band centre and a tone
    # at f_s/2 - f_in near -57 dBc at the band edges. The dither is added ahead of the
    # quantiser but inside E, so 1 + z^-2 shapes it out of the band with the rest of E.
    for pair in range(pairs):
        np.add(inputs[pair], error, out=wanted)
        level = wanted_levels[pair]
        np.add(wanted, offsets[pair], out=level)
        np.add(level, 0.5, out=level)
        np.floor(level, out=level)
        np.minimum(np.maximum(level, 0, out=levels[pair]), CELLS, out=levels[pair])
        np.subtract(levels[pair], wanted, out=error)
    def records_of(values):
        return values.transpose(1, 0, 2).reshape(count, 2 * pairs)[:, :samples]

    wanted_levels = records_of(wanted_levels)
    clipped = ((wanted_levels < 0) | (wanted_levels > CELLS)).sum(axis=1)
    levels = records_of(levels).astype(int)
    if signal.ndim == 1:
        return levels[0], int(clipped[0])
    return levels, clipped


def modulate(signal, dither_lsb=DITHER_LSB, seed=1, kind=DITHER_KIND):
    """The modulator's levels for a signal, with its own seeded dither."""
    levels, _ = quantise(signal, dither(len(signal), dither_lsb, kind, seed))
    return levels


def tone_signal(samples, cycles, phase_deg, amplitude=AMPLITUDE):
    """A coherent input tone about the mid level, cycles periods in the record."""
    n = np.arange(samples)
    return MID_LEVEL + amplitude * np.cos(2 * np.pi * cycles * n / samples + math.radians(phase_deg))


# cells

# every set of cells as an 8-bit word, cell k at bit k
CELL_SETS = (np.arange(2 ** CELLS)[:, None] >> np.arange(CELLS)) & 1 == 1


def cell_set(on):
    """The 8-bit word of the cells on in each sample, an index into CELL_SETS."""
    on = np.asarray(on, bool)
    # Packing the flat array is many times faster than packing along the last axis, and with eight
    # cells a sample it gives exactly one byte a sample.
    return np.packbits(on.reshape(-1), bitorder="little").reshape(on.shape[:-1])


def sample_charge(on, charges):
    """Differential charge of one LO period in each sample, sum over k of (2 d_k - 1) Q_k.

    on holds d_k[n], the cells on in each sample, as a samples by cells array.
    """
    charges = np.asarray(charges, float)
    # one sum for each set of cells, looked up for every sample
    per_set = np.where(CELL_SETS, charges, -charges).sum(axis=1)
    return per_set[cell_set(on)]


def edge_fractions(parameters, offset_s=0.0):
    """Share of a cell's charge per period that its rising and its falling edge add to OUTP, at each edge offset."""
    rise = np.interp(offset_s, parameters.edge_offset, parameters.rise_fraction)
    fall = np.interp(offset_s, parameters.edge_offset, parameters.fall_fraction)
    return rise, fall


def edge_charge(on, charges, rise, fall):
    """Differential charge that the data edges add at the start of each sample; the record wraps round.

    rise and fall come from edge_fractions, for one offset or one for each sample.
    """
    on = np.asarray(on, bool)
    charges = np.asarray(charges, float)

    # the charge of the cells that turn on and of those that turn off, looked up for every sample
    before = np.roll(on, 1, axis=0)
    per_set = np.where(CELL_SETS, charges, 0.0).sum(axis=1)
    rising = per_set[cell_set(on & ~before)]
    falling = per_set[cell_set(before & ~on)]

    # the cell's charge is conserved, so whatever OUTP gains at an edge OUTN loses
    return 2 * (rising * rise + falling * fall)


def pulse_component(parameters, frequency):
    """Fourier component of a unit-charge pulse at each frequency."""
    steps = len(parameters.pulse_current)
    times = np.arange(steps) / (steps * parameters.lo_hz)
    rotation = np.exp(-2j * np.pi * np.outer(np.atleast_1d(frequency), times))
    return (rotation * parameters.pulse_current).sum(axis=1) / parameters.pulse_current.sum()


def band_bins(parameters, periods, low_hz, high_hz):
    """The bins from low to high of a record of whole LO periods, their frequencies and the record's length."""
    record = periods / parameters.lo_hz
    bins = np.arange(math.ceil(low_hz * record - 1e-6), math.floor(high_hz * record + 1e-6) + 1)
    if bins[0] < 0 or bins[-1] >= periods:
        raise MeasurementError(f"{low_hz:g} to {high_hz:g} Hz lies outside the LO rate")
    return bins, bins / record, record


def jitter_rotation(periods, low_hz, high_hz, jitter_s, rng):
    """Each LO period's jitter as a phase factor on its pulse.

    We take the phase at the band centre, because across 4 MHz it changes by less than 1% of an
    already small term.
    """
    shift = jitter_s * rng.standard_normal(periods)
    return np.exp(-2j * np.pi * 0.5 * (low_hz + high_hz) * shift)


def band_current(period_charge, edges, parameters, low_hz, high_hz, rotation=None, pulse=None):
    """Complex Fourier coefficients (A) of i(OUTP) - i(OUTN) on the record's bins from low to high.

    period_charge holds c_m for every LO period, edges the edge charge at the start of every sample.
    rotation may give jitter_rotation for every period, and pulse the pulse_component on the bins,
    worked out once for records of one length.
    """
    periods = len(period_charge)
    bins, frequency, record = band_bins(parameters, periods, low_hz, high_hz)
    charge = np.asarray(period_charge, complex)
    if rotation is not None:
        charge = charge * rotation

    # The edges fall on the first period of every sample, so their transform over the periods repeats
    # the transform over the samples.
    edge_spectrum = np.fft.fft(np.asarray(edges, float))[bins % len(edges)]
    if pulse is None:
        pulse = pulse_component(parameters, frequency)
    current = pulse * np.fft.fft(charge)[bins] + edge_spectrum
    return frequency, current / record


def transfer(parameters, frequency):
    """Balun transfer (ohm) interpolated across the band."""
    real = np.interp(frequency, parameters.balun_frequency, parameters.balun_transfer.real)
    imaginary = np.interp(frequency, parameters.balun_frequency, parameters.balun_transfer.imag)
    return real + 1j * imaginary


def load_power(parameters, frequency, current):
    """Power (W) of each line into 50 ohm after the balun."""
    return 2 * np.abs(transfer(parameters, frequency) * current) ** 2 / LOAD_OHM


def thermal_psd(parameters):
    """Estimate of the differential current noise density (A^2/Hz) of eight cells.

    ngspice has no periodic noise analysis, so one cell's density at the crest is scaled by its duty.
    """
    return CELLS * parameters.noise_duty * parameters.noise_psd


def thermal_noise(parameters, bins, record, rng):
    """White noise of the estimated density on each bin; a bin's mean-square is the density times 1/record."""
    if not parameters.noise_psd:
        return np.zeros(bins, complex)
    scale = math.sqrt(thermal_psd(parameters) / record / 4)
    return scale * (rng.standard_normal(bins) + 1j * rng.standard_normal(bins))


# measurement

def band_figures(frequency, power, tone_hz, centre_hz=BAND_CENTRE_HZ, half_width_hz=BAND_HALF_WIDTH_HZ):
    """SNDR (tone against everything else in band) and SFDR (against the largest other bin), in dB."""
    frequency, power = np.asarray(frequency, float), np.asarray(power, float)
    if frequency.shape != power.shape or frequency.ndim != 1:
        raise MeasurementError("frequency and power must be two equal, one-dimensional arrays")
    if not (np.all(np.isfinite(power)) and np.all(power >= 0)):
        raise MeasurementError("a bin's power is negative or not finite")
    inside = np.flatnonzero(np.abs(frequency - centre_hz) <= half_width_hz * (1 + 1e-9))
    if inside.size < 3:
        raise MeasurementError(f"fewer than three bins within {half_width_hz:g} Hz of {centre_hz:g} Hz")
    spacing = np.min(np.diff(frequency[inside]))
    tone = inside[np.argmin(np.abs(frequency[inside] - tone_hz))]
    if abs(frequency[tone] - tone_hz) > spacing / 2 or power[tone] <= 0:
        raise MeasurementError(f"no tone at {tone_hz:g} Hz within the band")
    others = power[inside[inside != tone]]
    if others.max() <= 0:
        raise MeasurementError("the band holds nothing but the tone")
    return 10 * math.log10(power[tone] / others.sum()), 10 * math.log10(power[tone] / others.max())


def worst(cases):
    """The case with the lowest figure, from (figure, offset_hz, phase_deg) tuples."""
    cases = list(cases)
    if not cases:
        raise MeasurementError("no cases to pick from")
    for case in cases:
        if not math.isfinite(case[0]):
            raise MeasurementError(f"a case has no finite figure: {case!r}")
    return min(cases, key=lambda case: case[0])


# tone sweep

def input_cycles(offset_hz, samples, sample_hz):
    """Whole input periods in the record for a tone at f_s/4 + offset."""
    return samples // 4 + round(offset_hz * samples / sample_hz)


def tone_currents(parameters, levels, settings, stream, jitter_s=JITTER_S, span_hz=BAND_HALF_WIDTH_HZ, pulse=None):
    """Output current bins around the band centre for one modulated record, with jitter and noise, as a
    (frequency, current) pair for each (mode, charges) in settings.

    The draws come from the stream alone, so every setting sees the same ones, and they are made once.
    """
    samples = len(levels)
    periods = samples * parameters.periods_per_sample
    record = samples / parameters.sample_hz
    low_hz, high_hz = BAND_CENTRE_HZ - span_hz, BAND_CENTRE_HZ + span_hz

    # draws
    jitter_rng, edge_rng, noise_rng = (np.random.default_rng([*stream, part]) for part in range(3))
    offset = np.zeros(samples) if not jitter_s else jitter_s * edge_rng.standard_normal(samples)
    rise, fall = edge_fractions(parameters, offset)
    rotation = jitter_rotation(periods, low_hz, high_hz, jitter_s, jitter_rng) if jitter_s else None
    bins, _, _ = band_bins(parameters, periods, low_hz, high_hz)
    noise = thermal_noise(parameters, len(bins), record, noise_rng)

    currents, selections = [], {}
    for mode, charges in settings:
        if mode not in selections:
            selections[mode] = select(levels, mode)
        on = selections[mode]
        edges = edge_charge(on, charges, rise, fall)
        period_charge = np.repeat(sample_charge(on, charges), parameters.periods_per_sample)
        frequency, current = band_current(period_charge, edges, parameters, low_hz, high_hz, rotation, pulse)
        currents.append((frequency, current + noise))
    return currents


def tone_current(parameters, levels, charges, stream, jitter_s=JITTER_S, span_hz=BAND_HALF_WIDTH_HZ, pulse=None,
                 mode="thermometer"):
    """Output current bins around the band centre for one modulated record in one mode."""
    [(frequency, current)] = tone_currents(parameters, levels, [(mode, charges)], stream, jitter_s, span_hz, pulse)
    return frequency, current


def tone_input(parameters, offset_hz, phase_deg, stream, dither_lsb=DITHER_LSB, kind=DITHER_KIND,
               samples=RECORD_SAMPLES):
    """One case of the tone sweep before the modulator: its input tone, its dither and the image tone's frequency."""
    cycles = input_cycles(offset_hz, samples, parameters.sample_hz)
    return (tone_signal(samples, cycles, phase_deg), dither(samples, dither_lsb, kind, stream),
            parameters.lo_hz - cycles * parameters.sample_hz / samples)


def tone_record(parameters, offset_hz, phase_deg, stream, dither_lsb=DITHER_LSB, kind=DITHER_KIND,
                samples=RECORD_SAMPLES):
    """One case of the tone sweep: the modulator's levels, its clipped samples and the image tone's frequency."""
    signal, dither_sequence, tone_hz = tone_input(parameters, offset_hz, phase_deg, stream, dither_lsb, kind, samples)
    levels, clipped = quantise(signal, dither_sequence)
    return levels, clipped, tone_hz


def sweep_cases(offsets_hz=OFFSETS_HZ, phases_deg=PHASES_DEG):
    """(index, offset_hz, phase_deg) of every case; the index seeds the case's dither, jitter and noise."""
    return [(index, offset_hz, phase_deg)
            for index, (offset_hz, phase_deg) in enumerate(itertools.product(offsets_hz, phases_deg))]


def sweep(parameters, charge_sets, dither_lsb=DITHER_LSB, seed=1, jitter_s=JITTER_S, samples=RECORD_SAMPLES,
          offsets_hz=OFFSETS_HZ, phases_deg=PHASES_DEG, kind=DITHER_KIND, modes=("thermometer",)):
    """Worst SNDR and SFDR cases over the tone sweep, one (sndr, sfdr) pair for each selection mode and
    set of charges (modes outer), and the modulator's clipped samples summed over the sweep's records.

    A case is (figure, offset_hz, phase_deg); the input tone sits at f_s/4 + offset and its image
    at f_LO - f_s/4 - offset. Every mode and charge set sees the same modulator, jitter and noise draws.
    """
    cases = sweep_cases(offsets_hz, phases_deg)
    inputs = [tone_input(parameters, offset_hz, phase_deg, [seed, index], dither_lsb, kind, samples)
              for index, offset_hz, phase_deg in cases]
    records, clipped = quantise(np.array([signal for signal, _, _ in inputs]),
                                np.array([dither_sequence for _, dither_sequence, _ in inputs]))
    # every record has the same bins, so the pulse's component on them is worked out once
    _, frequency, _ = band_bins(parameters, samples * parameters.periods_per_sample,
                                BAND_CENTRE_HZ - BAND_HALF_WIDTH_HZ, BAND_CENTRE_HZ + BAND_HALF_WIDTH_HZ)
    pulse = pulse_component(parameters, frequency)

    settings = list(itertools.product(modes, charge_sets))
    found = [([], []) for _ in settings]
    for (index, offset_hz, phase_deg), levels, (_, _, tone_hz) in zip(cases, records, inputs):
        currents = tone_currents(parameters, levels, settings, (seed, index), jitter_s, pulse=pulse)
        for (frequency, current), (sndr, sfdr) in zip(currents, found):
            figure = band_figures(frequency, load_power(parameters, frequency, current), tone_hz)
            sndr.append((figure[0], offset_hz, phase_deg))
            sfdr.append((figure[1], offset_hz, phase_deg))
    return [(worst(sndr), worst(sfdr)) for sndr, sfdr in found], int(clipped.sum())


def output_spectrum(parameters, offset_hz=0.0, phase_deg=0.0, dither_lsb=DITHER_LSB, seed=1, span_hz=10e6,
                    trimmed=True, jitter_s=JITTER_S, samples=RECORD_SAMPLES, kind=DITHER_KIND, mode="thermometer"):
    """Spectrum of i(OUTP) - i(OUTN) around 437.5 MHz for one tone, as (frequency in Hz, level in dBc).

    A case of the sweep gets the sweep's own draws, so its spectrum is the one that gave the figure.
    The balun is left out because the parameter file gives its transfer only near the band.
    """
    index = next((index for index, offset, phase in sweep_cases()
                  if math.isclose(offset, offset_hz, abs_tol=1.0) and phase == phase_deg), 0)
    levels, _, tone_hz = tone_record(parameters, offset_hz, phase_deg, [seed, index], dither_lsb, kind, samples)
    charges = parameters.charge_trimmed if trimmed else parameters.charge_untrimmed
    frequency, current = tone_current(parameters, levels, charges, (seed, index), jitter_s, span_hz, mode=mode)
    power = np.abs(current) ** 2
    tone = np.argmin(np.abs(frequency - tone_hz))
    return frequency, 10 * np.log10(np.maximum(power / power[tone], 1e-30))


# image

def image_current(parameters, charges=None):
    """Fourier coefficient (A, half the peak) of i(OUTP) - i(OUTN) at 437.5 MHz for the 6,2,2,6 pattern."""
    charges = parameters.charge_trimmed if charges is None else np.asarray(charges, float)
    on = thermometer(np.tile(IMAGE_PATTERN, 16))
    periods = np.repeat(sample_charge(on, charges), parameters.periods_per_sample)
    edges = edge_charge(on, charges, *edge_fractions(parameters))
    frequency, current = band_current(periods, edges, parameters, BAND_CENTRE_HZ, BAND_CENTRE_HZ)
    return frequency[0], current[0]


def image_dbm(parameters, charges=None):
    """The pattern's 437.5 MHz line through the balun into 50 ohm."""
    frequency, current = image_current(parameters, charges)
    return 10 * math.log10(load_power(parameters, frequency, current) / 1e-3)


def thermal_snr_db(parameters):
    """Estimate: the -3 dBFS image against the in-band thermal noise of eight cells."""
    if not parameters.noise_psd:
        return math.inf
    _, current = image_current(parameters)
    signal = 2 * abs(current) ** 2
    return 10 * math.log10(signal / (thermal_psd(parameters) * 2 * BAND_HALF_WIDTH_HZ))


# name stem of the figures of each selection mode and set of charges
SETTINGS = {("thermometer", "trimmed"): "", ("thermometer", "untrimmed"): "_untrimmed",
            ("shaped", "trimmed"): "_shaped", ("shaped", "untrimmed"): "_shaped_untrimmed"}


def figures(parameters, dither_lsb=DITHER_LSB, seed=1, jitter_s=JITTER_S, samples=RECORD_SAMPLES, kind=DITHER_KIND):
    """Every model figure: worst-case SNDR and SFDR in both selection modes, trimmed and untrimmed, the
    modulator's clipped samples over the sweep (one set of records serves all four), image level and
    thermal estimate."""
    charge_sets = {"trimmed": parameters.charge_trimmed, "untrimmed": parameters.charge_untrimmed}
    found, clipped = sweep(parameters, list(charge_sets.values()), dither_lsb, seed, jitter_s, samples, kind=kind,
                           modes=MODES)
    result = {"image_model_dbm": image_dbm(parameters), "thermal_snr_db": thermal_snr_db(parameters),
              "clipped_samples": clipped}
    for setting, (sndr, sfdr) in zip(itertools.product(MODES, charge_sets), found):
        stem = SETTINGS[setting]
        for name, (figure, offset_hz, phase_deg) in ((f"sndr{stem}", sndr), (f"sfdr{stem}", sfdr)):
            result[f"{name}_db"] = figure
            result[f"{name}_offset_hz"] = offset_hz
            result[f"{name}_phase_deg"] = phase_deg
    return result


FIGURE_ORDER = ("sndr_db", "sfdr_db", "sndr_untrimmed_db", "sfdr_untrimmed_db",
                "sndr_shaped_db", "sfdr_shaped_db", "sndr_shaped_untrimmed_db", "sfdr_shaped_untrimmed_db",
                "clipped_samples", "image_model_dbm", "thermal_snr_db",
                *(f"{name}{stem}_{part}" for stem in SETTINGS.values() for name in ("sndr", "sfdr")
                  for part in ("offset_hz", "phase_deg")))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m ganrz.model PARAMETERS.json", file=sys.stderr)
        return 2
    try:
        result = figures(load_parameters(arguments[0]))
    except (ParameterError, MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name in FIGURE_ORDER:
        print(f"{name} = {result[name]:.6g}")
    print("thermal_snr_db is an estimate: one cell's .noise density at the crest, scaled by its duty")
    return 0


if __name__ == "__main__":
    sys.exit(main())
