import contextlib
import dataclasses
import io
import math
import pathlib
import unittest

import numpy as np

from ganrz import model
from ganrz.spectrum import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"
LO_HZ = 500e6
SAMPLE_HZ = 250e6


def raised_cosine(charge=1e-12, transfer_ohm=25 * math.sqrt(2)):
    """Equal cells with a 1 - cos pulse, whose Fourier component has a closed form."""
    phase = 2 * np.pi * np.arange(64) / 64
    return dataclasses.replace(model.ideal_parameters(charge), pulse_current=1 - np.cos(phase),
                               balun_transfer=np.full(3, transfer_ohm, complex))


def raised_cosine_component(nu):
    """Fourier component of a unit-charge 1 - cos pulse at nu times the LO frequency."""
    return (1 - np.exp(-2j * np.pi * nu)) / (2j * np.pi * nu * (1 - nu ** 2))


def one_sample_at_a_time(signal, dither):
    """The error feedback loop written out sample by sample, as the reference for the vectorised one."""
    levels, errors, clipped = [], [0.0, 0.0], 0
    for u, d in zip(signal.tolist(), dither.tolist()):
        wanted = u + errors[-2]
        level = math.floor(wanted + d + 0.5)
        if not 0 <= level <= model.CELLS:
            clipped += 1
            level = min(max(level, 0), model.CELLS)
        errors.append(level - wanted)
        levels.append(level)
    return levels, clipped


def band_power(frequency, spectrum, start, stop):
    return spectrum[(frequency >= start) & (frequency <= stop)].sum()


class ModulatorTest(unittest.TestCase):
    def setUp(self):
        # busy input, so the quantisation error is white
        rng = np.random.default_rng(11)
        self.samples = 2 ** 16
        self.signal = rng.uniform(1, 7, self.samples)
        self.levels = model.modulate(self.signal, dither_lsb=0)
        self.frequency = np.arange(self.samples // 2 + 1) * SAMPLE_HZ / self.samples
        error = np.fft.rfft(self.levels - self.signal) / self.samples
        self.power = 2 * np.abs(error) ** 2

    def test_levels_are_the_nine_cell_counts(self):
        self.assertTrue(set(np.unique(self.levels)) <= set(range(9)))
        self.assertLessEqual(np.max(np.abs(self.levels - self.signal)), 1 + 1e-9)

    def test_notch_at_quarter_rate(self):
        smooth = np.convolve(self.power, np.ones(257) / 257, mode="same")
        middle = (self.frequency > SAMPLE_HZ / 8) & (self.frequency < 3 * SAMPLE_HZ / 8)
        notch = self.frequency[middle][np.argmin(smooth[middle])]
        self.assertAlmostEqual(notch, SAMPLE_HZ / 4, delta=0.2e6)
        near_notch = band_power(self.frequency, self.power, 62.0e6, 63.0e6)
        near_half = band_power(self.frequency, self.power, 124.0e6, 125.0e6)
        self.assertLess(near_notch / near_half, 1e-3)

    def test_in_band_noise_of_white_quantiser(self):
        # 1/12 LSB^2 spread over 0 to f_s/2, times |1 + z^-2|^2 = 4 sin^2(2 pi df / f_s) about f_s/4
        x = 2 * np.pi * 2e6 / SAMPLE_HZ
        expected = (1 / 12) * (2 / SAMPLE_HZ) * 4 * (SAMPLE_HZ / (2 * np.pi)) * (x - math.sin(2 * x) / 2)
        found = band_power(self.frequency, self.power, 60.5e6, 64.5e6)
        self.assertAlmostEqual(10 * math.log10(found / expected), 0, delta=1.0)

    def test_seeded_dither(self):
        tone = model.tone_signal(4096, 1024, 0.0)
        first = model.modulate(tone, 0.25, seed=3)
        self.assertTrue(np.array_equal(first, model.modulate(tone, 0.25, seed=3)))
        self.assertFalse(np.array_equal(first, model.modulate(tone, 0.25, seed=4)))

    def test_undithered_centre_tone_idles(self):
        parameters = model.ideal_parameters()
        [(sndr, _)], _ = model.sweep(parameters, [parameters.charge_trimmed], dither_lsb=0, jitter_s=0,
                                     offsets_hz=[0.0], phases_deg=[45.0])
        [(dithered, _)], _ = model.sweep(parameters, [parameters.charge_trimmed], dither_lsb=0.25, jitter_s=0,
                                         offsets_hz=[0.0], phases_deg=[45.0])
        self.assertLess(sndr[0], 50)
        self.assertGreater(dithered[0], sndr[0] + 4)


class DitherTest(unittest.TestCase):
    def notch_depth_db(self, kind):
        """In-band density of the dither alone within 2 MHz of f_s/4, against its mean density."""
        samples = 2 ** 16
        sequence = model.dither(samples, 0.2, kind, seed=7)
        # a Hann window, so that leakage from the strong bins outside cannot fill the notch
        power = np.abs(np.fft.rfft(sequence * np.hanning(samples))) ** 2
        frequency = np.arange(len(power)) * SAMPLE_HZ / samples
        inside = np.abs(frequency - SAMPLE_HZ / 4) <= 2e6
        return 10 * math.log10(power[inside].mean() / power.mean())

    def expected_depth_db(self, order):
        # |1 + z^-2|^(2 order) = (4 sin^2 u)^order with u = 2 pi df / f_s, against its mean C(2 order, order)
        u = np.linspace(-1, 1, 20001) * 2 * math.pi * 2e6 / SAMPLE_HZ
        return 10 * math.log10(np.mean((4 * np.sin(u) ** 2) ** order) / math.comb(2 * order, order))

    def test_notch_of_the_dither_alone(self):
        for kind, order in model.DITHER_KINDS.items():
            with self.subTest(kind=kind):
                self.assertAlmostEqual(self.notch_depth_db(kind), self.expected_depth_db(order), delta=1.0)
        self.assertAlmostEqual(self.expected_depth_db(1), -27.7, delta=0.1)
        self.assertAlmostEqual(self.expected_depth_db(2), -54.7, delta=0.1)
        self.assertGreaterEqual(model.DITHER_KINDS[model.DITHER_KIND], 1)

    def test_worst_sndr_near_the_quantiser_ceiling(self):
        # Nine levels, white LSB^2/12 through |1 + z^-2|^2 over 4 MHz, -3 dBFS: 56.5 dB. Plain dither of
        # +-0.3 LSB falls about 2 dB below it, the shaped dither stays within 1.5 dB.
        x = 2 * math.pi * 2e6 / SAMPLE_HZ
        passed = 4 * (x - math.sin(2 * x) / 2) / math.pi
        ceiling = 10 * math.log10((model.AMPLITUDE ** 2 / 2) / (passed / 12))
        self.assertAlmostEqual(ceiling, 56.5, delta=0.05)
        parameters = model.ideal_parameters()
        [(sndr, _)], _ = model.sweep(parameters, [parameters.charge_trimmed], jitter_s=0)
        self.assertLess(abs(sndr[0] - ceiling), 1.5)

    def test_clip_count(self):
        # -6 dBFS leaves 4.5 - 2 - 0.5 = 2 LSB for d[n] + d[n-2], which peaks below 2^(order + 1) a
        samples = 2 ** 15
        peak = 2 ** (model.DITHER_KINDS[model.DITHER_KIND] + 1) * model.DITHER_LSB
        self.assertLess(peak, 2)
        dither = model.dither(samples)
        inside = model.tone_signal(samples, samples // 4 + 101, 0.0, amplitude=model.MID_LEVEL / 2)
        full_scale = model.tone_signal(samples, samples // 4 + 101, 0.0, amplitude=model.MID_LEVEL)
        self.assertEqual(model.quantise(inside, dither)[1], 0)
        self.assertGreater(model.quantise(full_scale, dither)[1], 0)

    def test_records_quantised_together(self):
        # an odd length checks the padding sample, full scale checks that each row keeps its own clips
        samples = 1001
        signals = np.array([model.tone_signal(samples, 250 + row, 45.0 * row, amplitude=model.MID_LEVEL * 0.9 ** row)
                            for row in range(3)])
        dithers = np.array([model.dither(samples, seed=row) for row in range(3)])
        levels, clipped = model.quantise(signals, dithers)
        for row in range(3):
            alone, alone_clipped = model.quantise(signals[row], dithers[row])
            self.assertTrue(np.array_equal(levels[row], alone))
            self.assertEqual(clipped[row], alone_clipped)
            self.assertEqual((levels[row].tolist(), clipped[row]), one_sample_at_a_time(signals[row], dithers[row]))
        self.assertGreater(clipped[0], 0)


class CellTest(unittest.TestCase):
    def test_thermometer(self):
        on = model.thermometer([0, 3, 8])
        self.assertEqual(on.sum(axis=1).tolist(), [0, 3, 8])
        self.assertEqual(on[1].tolist(), [True, True, True, False, False, False, False, False])

    def test_image_of_pattern_by_hand(self):
        parameters = raised_cosine(charge=1e-12)
        nu = 437.5e6 / LO_HZ
        # levels 6,2,2,6 give c = +4Q, -4Q, -4Q, +4Q, each over two LO periods
        signs = np.array([1, 1, -1, -1, -1, -1, 1, 1])
        total = 4e-12 * np.sum(signs * np.exp(-2j * np.pi * nu * np.arange(8)))
        peak = 2 * abs(total * raised_cosine_component(nu)) / (8 / LO_HZ)
        expected = 10 * math.log10((25 * math.sqrt(2) * peak) ** 2 / (2 * 50) / 1e-3)
        self.assertAlmostEqual(model.image_dbm(parameters), expected, delta=0.01)
        self.assertAlmostEqual(abs(model.image_current(parameters)[1]) * 2, peak, delta=peak * 1e-4)

    def test_budget_image_level(self):
        self.assertAlmostEqual(model.image_dbm(model.ideal_parameters()), -13.2, delta=0.05)

    def test_toggling_cell_error_moves_image(self):
        parameters = raised_cosine()
        nominal = model.image_dbm(parameters)
        for cell, change in ((3, 20 * math.log10(1 + 0.2 / 4)), (0, 0.0), (7, 0.0)):
            charges = np.full(8, 1e-12)
            charges[cell] *= 1.2
            self.assertAlmostEqual(model.image_dbm(parameters, charges) - nominal, change, delta=1e-3, msg=f"cell {cell}")

    def test_cell_error_spur_by_hand(self):
        # Levels 7,6,4,2,1,2,4,6 give a tone at f_s/8 with no f_s/4 line. Only cell 6 is on for
        # one sample in eight, so an error e on it adds 2e at f_s/4 to the sum over a period.
        parameters = raised_cosine()
        error = 0.05
        charges = np.full(8, 1e-12)
        charges[6] *= 1 + error
        levels = np.tile([7, 6, 4, 2, 1, 2, 4, 6], 8)
        periods = np.repeat(model.sample_charge(model.thermometer(levels), charges), 2)
        frequency, current = model.band_current(periods, np.zeros(len(levels)), parameters, 437.5e6, 468.75e6)
        tone_sum = 12 + 16 * math.cos(math.pi / 4) + 2 * error
        spur_sum = 2 * error

        def image(sum_over_period, input_hz):
            nu = (LO_HZ - input_hz) / LO_HZ
            return sum_over_period * abs(2 * math.cos(math.pi * nu)) * abs(raised_cosine_component(nu))

        expected = 20 * math.log10(image(spur_sum, SAMPLE_HZ / 4) / image(tone_sum, SAMPLE_HZ / 8))
        found = 20 * math.log10(abs(current[0]) / abs(current[-1]))
        self.assertAlmostEqual(found, expected, delta=0.02)
        self.assertAlmostEqual(expected, -47.2, delta=0.2)

        periods = np.repeat(model.sample_charge(model.thermometer(levels), np.full(8, 1e-12)), 2)
        _, ideal = model.band_current(periods, np.zeros(len(levels)), parameters, 437.5e6, 468.75e6)
        self.assertLess(abs(ideal[0]), 1e-9 * abs(ideal[-1]))

    def test_edge_charge_at_zero_point(self):
        # A rising edge adds +1% of Q to OUTP and a falling edge -1%, at the zero point. OUTN loses
        # what OUTP gains, so four cells switching move the differential charge by 8% of Q.
        parameters = dataclasses.replace(raised_cosine(), rise_fraction=np.full(3, 0.01),
                                         fall_fraction=np.full(3, -0.01))
        edges = model.edge_charge(model.thermometer([6, 2, 2, 6]), np.full(8, 1e-12),
                                  *model.edge_fractions(parameters))
        self.assertTrue(np.allclose(edges, [0, -0.08e-12, 0, 0.08e-12], rtol=0, atol=1e-20))

        nu = 437.5e6 / LO_HZ
        rotation = np.exp(-2j * np.pi * nu * np.arange(8))
        pulses = 4e-12 * np.sum(np.array([1, 1, -1, -1, -1, -1, 1, 1]) * rotation) * raised_cosine_component(nu)
        edge = -0.08e-12 * rotation[2] + 0.08e-12 * rotation[6]
        _, current = model.image_current(parameters, np.full(8, 1e-12))
        self.assertLess(abs(current - (pulses + edge) / (8 / LO_HZ)), 1e-3 * abs(edge) / (8 / LO_HZ))


class JitterTest(unittest.TestCase):
    def test_clean_tone_noise_floor(self):
        # A real tone c_m carries mean square 1/2 and puts a quarter in its image bin. Jitter
        # adds (2 pi f sigma)^2 of that mean square, white over all LO-rate bins.
        parameters = raised_cosine()
        periods = 2 ** 16
        tone_hz = 437.5e6
        charge = np.cos(2 * np.pi * tone_hz / LO_HZ * np.arange(periods))
        rotation = model.jitter_rotation(periods, 435.5e6, 439.5e6, 1e-12, np.random.default_rng(5))
        frequency, current = model.band_current(charge, np.zeros(periods // 2), parameters, 435.5e6, 439.5e6,
                                                rotation)
        power = np.abs(current) ** 2
        tone = np.argmin(np.abs(frequency - tone_hz))
        noise = power.sum() - power[tone]
        expected = 2 * (2 * math.pi * tone_hz * 1e-12) ** 2 * (len(frequency) - 1) / periods
        self.assertAlmostEqual(10 * math.log10(noise / power[tone]), 10 * math.log10(expected), delta=0.5)
        self.assertAlmostEqual(10 * math.log10(expected), -69.2, delta=0.1)

        _, clean = model.band_current(charge, np.zeros(periods // 2), parameters, 435.5e6, 439.5e6)
        clean_power = np.abs(clean) ** 2
        self.assertLess(clean_power.sum() - clean_power[tone], 1e-12 * clean_power[tone])


class ThermalTest(unittest.TestCase):
    def setUp(self):
        self.parameters = dataclasses.replace(raised_cosine(), noise_psd=1e-22, noise_duty=0.25)

    def test_snr_estimate_by_hand(self):
        _, current = model.image_current(self.parameters)
        noise = 8 * 0.25 * 1e-22 * 4e6
        expected = 10 * math.log10(2 * abs(current) ** 2 / noise)
        self.assertAlmostEqual(model.thermal_snr_db(self.parameters), expected, places=9)

    def test_added_noise_density(self):
        record = 2 ** 15 / SAMPLE_HZ
        bins = 20000
        noise = model.thermal_noise(self.parameters, bins, record, np.random.default_rng(9))
        density = np.mean(2 * np.abs(noise) ** 2) * record
        self.assertAlmostEqual(density / (8 * 0.25 * 1e-22), 1, delta=0.05)


class MeasurementTest(unittest.TestCase):
    def setUp(self):
        self.frequency = 437.5e6 + np.arange(-400, 401) * 10e3
        self.tone_hz = 437.5e6 + 150e3

    def test_tone_and_spurs(self):
        power = np.zeros(len(self.frequency))
        power[np.argmin(np.abs(self.frequency - self.tone_hz))] = 1.0
        power[np.argmin(np.abs(self.frequency - 436.0e6))] = 1e-6
        power[np.argmin(np.abs(self.frequency - 439.0e6))] = 1e-7
        power[np.argmin(np.abs(self.frequency - 440.0e6))] = 1e-2
        sndr, sfdr = model.band_figures(self.frequency, power, self.tone_hz)
        self.assertAlmostEqual(sfdr, 60.0, places=6)
        self.assertAlmostEqual(sndr, -10 * math.log10(1.1e-6), places=6)

    def test_tone_and_white_noise(self):
        samples, rate = 2 ** 15, 20e6
        n = np.arange(samples)
        rng = np.random.default_rng(2)
        wave = 0.5 * np.cos(2 * np.pi * 8192 * n / samples) + 1e-3 * rng.standard_normal(samples)
        frequency = np.arange(samples // 2 + 1) * rate / samples
        power = 2 * np.abs(np.fft.rfft(wave) / samples) ** 2
        sndr, sfdr = model.band_figures(frequency, power, 5e6, centre_hz=5e6, half_width_hz=2e6)
        expected = 10 * math.log10((0.5 ** 2 / 2) / (1e-6 * 4e6 / (rate / 2)))
        self.assertAlmostEqual(sndr, expected, delta=0.2)
        self.assertGreater(sfdr, sndr + 20)

    def test_worst_in_both_orders(self):
        low, high, middle = (54.3, 1.3e6, 0.0), (60.1, -1.3e6, 45.0), (57.0, 0.0, 0.0)
        self.assertEqual(model.worst([low, high, middle]), low)
        self.assertEqual(model.worst([high, middle, low]), low)
        self.assertEqual(model.worst([middle, high]), middle)

    def test_bad_inputs_fail(self):
        power = np.ones(len(self.frequency))
        with self.assertRaises(MeasurementError):
            model.band_figures(self.frequency, power, 450e6)
        power[5] = math.nan
        with self.assertRaises(MeasurementError):
            model.band_figures(self.frequency, power, self.tone_hz)
        with self.assertRaises(MeasurementError):
            model.worst([])
        with self.assertRaises(MeasurementError):
            model.worst([(math.nan, 0.0, 0.0), (55.0, 0.0, 0.0)])


class MismatchSpurTest(unittest.TestCase):
    """One cell 1 % strong and the others equal, ideal parameters, a -3 dBFS tone 325 kHz above f_s/4.

    The noise is the equal cells' in-band power outside the tone, spread evenly over the band's bins.
    A bin of that noise exceeds ten times its mean with a probability of e^-10, so a line 10 dB above
    it is a spur, and one below it hides in the noise.
    """

    samples = 2 ** 17
    offset_hz = 325e3

    @classmethod
    def setUpClass(cls):
        cls.parameters = model.ideal_parameters()
        cls.levels, _, cls.tone_hz = model.tone_record(cls.parameters, cls.offset_hz, 45.0, [1, 0], samples=cls.samples)

    def currents(self, mode):
        """The equal cells' current, and the strong cell's own part of the current with it, without jitter."""
        equal = self.parameters.charge_trimmed
        strong = equal.copy()
        strong[5] *= 1.01
        (frequency, ideal), (_, faulty) = model.tone_currents(self.parameters, self.levels,
                                                              [(mode, equal), (mode, strong)], (1, 0), jitter_s=0)
        # the current is linear in the charges, so the difference is the strong cell's error alone
        return frequency, ideal, faulty - ideal

    def band(self, frequency):
        """In-band bins other than the tone's, and the tone's bin."""
        inside = np.abs(frequency - model.BAND_CENTRE_HZ) <= model.BAND_HALF_WIDTH_HZ
        tone = np.argmin(np.abs(frequency - self.tone_hz))
        inside[tone] = False
        return inside, tone

    def noise_per_bin(self, frequency, ideal):
        inside, _ = self.band(frequency)
        return (np.abs(ideal[inside]) ** 2).mean()

    def harmonic_image_hz(self, order):
        cycles = model.input_cycles(self.offset_hz, self.samples, self.parameters.sample_hz)
        alias = order * cycles % self.samples
        alias = min(alias, self.samples - alias)
        return self.parameters.lo_hz - alias * self.parameters.sample_hz / self.samples

    def test_thermometer_spur_above_noise(self):
        frequency, ideal, error = self.currents("thermometer")
        noise = self.noise_per_bin(frequency, ideal)
        harmonics = [np.argmin(np.abs(frequency - self.harmonic_image_hz(order))) for order in (3, 5)]
        inside, _ = self.band(frequency)
        self.assertTrue(inside[harmonics].all())
        self.assertGreater(10 * math.log10((np.abs(error[harmonics]) ** 2).max() / noise), 10)

    def test_shaped_no_spur_above_noise(self):
        frequency, ideal, error = self.currents("shaped")
        noise = self.noise_per_bin(frequency, ideal)
        inside, _ = self.band(frequency)
        self.assertLess(10 * math.log10((np.abs(error[inside]) ** 2).max() / noise), 0)


class ParameterFileTest(unittest.TestCase):
    def test_example_loads(self):
        parameters = model.load_parameters(CASES / "model_example.json")
        self.assertEqual(len(parameters.charge_trimmed), 8)
        self.assertAlmostEqual(parameters.charge_trimmed[3], 0.851785e-12, delta=1e-18)
        self.assertEqual(parameters.periods_per_sample, 2)
        self.assertAlmostEqual(abs(model.transfer(parameters, 437.5e6)), 25 * math.sqrt(2), delta=0.01)

    def test_bad_files_fail(self):
        for name in ("model_absent.json", "model_garbled.json", "model_no_balun.json", "model_seven_cells.json",
                     "model_not_finite.json", "model_negative_charge.json"):
            with self.subTest(name=name), self.assertRaises(model.ParameterError):
                model.load_parameters(CASES / name)

    def test_command_line(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            self.assertNotEqual(model.main([str(CASES / "model_seven_cells.json")]), 0)
            self.assertEqual(model.main([str(CASES / "model_example.json")]), 0)
        found = {}
        for line in output.getvalue().splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                found[name] = float(value)
        self.assertEqual(set(found), set(model.FIGURE_ORDER))
        self.assertLess(min(abs(found["sfdr_offset_hz"] - offset) for offset in model.OFFSETS_HZ), 1.0)
        self.assertIn(found["sfdr_phase_deg"], model.PHASES_DEG)
        self.assertAlmostEqual(found["image_model_dbm"], -13.2, delta=0.1)


if __name__ == "__main__":
    unittest.main()
