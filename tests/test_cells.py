import pathlib
import unittest

from ganrz import cells

CASES = pathlib.Path(__file__).parent / "cases"


class WorstCellTest(unittest.TestCase):
    def test_high_cell_last(self):
        index, error = cells.worst_cell([1.0, 1.0, 1.0, 1.04])
        self.assertEqual(index, 3)
        self.assertAlmostEqual(error, 100 * 0.03 / 1.01, places=6)

    def test_high_cell_first(self):
        index, error = cells.worst_cell([1.04, 1.0, 1.0, 1.0])
        self.assertEqual(index, 0)
        self.assertAlmostEqual(error, 100 * 0.03 / 1.01, places=6)

    def test_low_cell_beats_smaller_high_cell(self):
        self.assertEqual(cells.worst_cell([1.01, 1.0, 0.97, 1.0])[0], 2)
        self.assertEqual(cells.worst_cell([1.0, 0.97, 1.0, 1.01])[0], 1)

    def test_error_is_against_the_mean(self):
        index, error = cells.worst_cell([2.0, 1.0])
        self.assertAlmostEqual(error, 100 / 3, places=6)

    def test_no_cells_fails(self):
        with self.assertRaises(cells.MatchingError):
            cells.worst_cell([])

    def test_garbled_value_fails(self):
        for value in (float("nan"), "1.0", None, -1.0, 0.0, float("inf"), True):
            with self.assertRaises(cells.MatchingError):
                cells.worst_cell([1.0, value, 1.0])


class ErrorsFromMeanTest(unittest.TestCase):
    def test_signed_errors(self):
        errors = cells.errors_from_mean([1.0, 1.0, 1.0, 1.04])
        for got, expected in zip(errors, (-1 / 1.01, -1 / 1.01, -1 / 1.01, 3 / 1.01)):
            self.assertAlmostEqual(got, expected, places=6)

    def test_errors_sum_to_zero(self):
        self.assertAlmostEqual(sum(cells.errors_from_mean([2.0e-3, 1.7e-3, 1.9e-3])), 0.0, places=9)

    def test_garbled_value_fails(self):
        for values in ([1.0], [1.0, float("nan")], [1.0, -1.0], [1.0, None]):
            with self.assertRaises(cells.MatchingError):
                cells.errors_from_mean(values)


class FiguresTest(unittest.TestCase):
    def test_written_case_reads_in_order(self):
        text = (CASES / "charges_two_cells.log").read_text()
        self.assertEqual(cells.read_figures(text, "charge_"), [1.25e-12, 1.5e-12])

    def test_gap_fails(self):
        with self.assertRaises(cells.MatchingError):
            cells.read_figures("charge_0 = 1\ncharge_2 = 1\n", "charge_")

    def test_missing_figures_fail(self):
        with self.assertRaises(cells.MatchingError):
            cells.read_figures("nothing here\n", "charge_")

    def test_garbled_figure_fails(self):
        with self.assertRaises(cells.MatchingError):
            cells.read_figures((CASES / "charges_garbled.log").read_text(), "charge_")

    def test_repeated_figure_fails(self):
        with self.assertRaises(cells.MatchingError):
            cells.read_figures("charge_0 = 1\ncharge_0 = 2\n", "charge_")


if __name__ == "__main__":
    unittest.main()
