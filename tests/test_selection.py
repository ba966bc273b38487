import unittest

import numpy as np

from ganrz import selection

CELLS = selection.CELLS
SAMPLE_HZ = 250e6
BAND_HALF_WIDTH_HZ = 2e6


def parity_phase(levels):
    """The pointer algorithm with each step's phase taken from the sample's parity, not from the path's own steps.

    Path 0 then always steps forward and path 1 always backward, so each path is plain data-weighted
    averaging and the usage error is shaped by 1 - z^-2, which peaks at f_s/4.
    """
    pointer = [0, 0]
    on = np.zeros((len(levels), CELLS), bool)
    for sample, level in enumerate(levels):
        path = sample % 2
        if path == 0:
            cells = [(pointer[path] + step) % CELLS for step in range(level)]
            pointer[path] = (pointer[path] + level) % CELLS
        else:
            cells = [(pointer[path] - 1 - step) % CELLS for step in range(level)]
            pointer[path] = (pointer[path] - level) % CELLS
        on[sample, cells] = True
    return on


def usage_error(on, levels):
    """d_k[n] - L[n]/8 for every cell."""
    return on - np.asarray(levels)[:, None] / CELLS


def notch_depth_db(on, levels):
    """Each cell's usage error: mean density within 2 MHz of f_s/4 against the mean density elsewhere."""
    samples = len(levels)
    # a Hann window, so that leakage from the strong bins outside cannot fill the notch
    power = np.abs(np.fft.rfft(usage_error(on, levels) * np.hanning(samples)[:, None], axis=0)) ** 2
    frequency = np.arange(len(power)) * SAMPLE_HZ / samples
    inside = np.abs(frequency - SAMPLE_HZ / 4) <= BAND_HALF_WIDTH_HZ
    return 10 * np.log10(power[inside].mean(axis=0) / power[~inside].mean(axis=0))


class SelectionTest(unittest.TestCase):
    def setUp(self):
        self.levels = np.random.default_rng(3).integers(0, CELLS + 1, 4001)

    def test_every_level_turns_on_that_many_cells(self):
        self.assertEqual(set(self.levels.tolist()), set(range(CELLS + 1)))
        for mode in selection.MODES:
            with self.subTest(mode=mode):
                on = selection.select(self.levels, mode)
                self.assertEqual(on.shape, (len(self.levels), CELLS))
                self.assertTrue(np.array_equal(on.sum(axis=1), self.levels))

    def test_thermometer_cells(self):
        on = selection.thermometer(np.arange(CELLS + 1))
        for level, cells in enumerate(on):
            self.assertEqual(np.flatnonzero(cells).tolist(), list(range(level)))

    def test_first_steps_by_hand(self):
        # Path 0 turns on 3 cells forward from 0 (pointer to 3), then the 2 cells behind 3. Path 1 turns
        # on 5 cells forward from 0 (pointer to 5), then the 8 cells behind 5, which is every cell.
        on = selection.shaped([3, 5, 2, 8])
        self.assertEqual([np.flatnonzero(cells).tolist() for cells in on],
                         [[0, 1, 2], [0, 1, 2, 3, 4], [1, 2], list(range(CELLS))])

    def test_array_form_matches_steps_on_random_records(self):
        rng = np.random.default_rng(5)
        for samples in (1, 2, 3, 64, 1001):
            levels = rng.integers(0, CELLS + 1, samples)
            with self.subTest(samples=samples):
                self.assertTrue(np.array_equal(selection.shaped(levels), selection.shaped_by_steps(levels)))

    def test_array_form_matches_steps_on_runs_of_zero_and_eight(self):
        levels = np.concatenate([np.full(17, 8), np.full(20, 0), [3, 8, 8, 0, 5, 0, 0, 8], np.full(9, 8),
                                 self.levels[:200], np.full(11, 0)])
        self.assertTrue(np.array_equal(selection.shaped(levels), selection.shaped_by_steps(levels)))

    def test_records_selected_together(self):
        records = np.random.default_rng(7).integers(0, CELLS + 1, (5, 999))
        together = selection.shaped(records)
        self.assertEqual(together.shape, (5, 999, CELLS))
        for record, on in zip(records, together):
            self.assertTrue(np.array_equal(on, selection.shaped_by_steps(record)))

    def test_unknown_mode_fails(self):
        with self.assertRaises(ValueError):
            selection.select(self.levels, "rotated")


class ShapingTest(unittest.TestCase):
    def setUp(self):
        self.levels = np.random.default_rng(21).integers(0, CELLS + 1, 2 ** 16)

    def test_usage_error_notch_at_quarter_rate(self):
        # Any roughly white sequence through |1 + z^-2|^2 keeps about -27.7 dB of its mean density within
        # 2 MHz of f_s/4, as the dither does. We ask for 20 dB, which the parity variant misses by far
        # because its 1 - z^-2 puts its peak there.
        shaped = notch_depth_db(selection.shaped(self.levels), self.levels)
        contrast = notch_depth_db(parity_phase(self.levels), self.levels)
        self.assertTrue(np.all(shaped < -20), shaped)
        self.assertTrue(np.all(contrast > -20), contrast)
        self.assertTrue(np.all(contrast > 0), contrast)

    def test_alternating_partial_sums_bounded(self):
        levels = np.concatenate([self.levels, np.full(101, 8), np.full(99, 0), self.levels[:1000]])
        error = usage_error(selection.shaped(levels), levels)
        for path in (0, 1):
            steps = error[path::2]
            signs = np.where(np.arange(len(steps)) % 2 == 0, 1.0, -1.0)
            sums = np.cumsum(signs[:, None] * steps, axis=0)
            with self.subTest(path=path):
                self.assertLessEqual(np.abs(sums).max(), 7 / 8 + 1e-9)


if __name__ == "__main__":
    unittest.main()
