import contextlib
import importlib.util
import io
import pathlib
import tempfile
import unittest

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(__file__).parent.parent / "benches" / "mismatch.py"

spec = importlib.util.spec_from_file_location("mismatch", SCRIPT)
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)


class ReadTest(unittest.TestCase):
    def test_written_run_reads_every_sample(self):
        samples, _ = mismatch.read_folder(CASES / "mismatch_run")
        found = [(one.corner, one.seed, one.trimmed, one.untrimmed, one.extracted) for one in samples]
        self.assertEqual(found, [("tt", 1, 0.3, 0.9, False), ("tt", 2, 1.2, 1.5, False),
                                 ("ss", 1, 0.5, 0.7, False), ("ss", 2, 0.25, 1.1, False)])

    def test_statistics_per_corner(self):
        rows = mismatch.corner_rows([mismatch.read_folder(CASES / "mismatch_run")])
        self.assertEqual([row[0] for row in rows], ["tt", "ss"])
        corner, _, kind, count, trimmed, untrimmed = rows[0]
        self.assertEqual((kind, count), ("schematic", 2))
        for got, expected in zip(trimmed, (0.75, 0.6363961, 1.2, 0.5)):
            self.assertAlmostEqual(got, expected, places=6)
        self.assertAlmostEqual(untrimmed[2], 1.5)
        self.assertEqual(untrimmed[3], 0.5)

    def test_missing_values_file_fails(self):
        with self.assertRaises(mismatch.RunError):
            mismatch.read_folder(CASES / "no_such_run")

    def test_missing_command_log_fails(self):
        with self.assertRaises(mismatch.RunError):
            mismatch.read_folder(CASES / "mismatch_missing_log")

    def test_garbled_value_fails(self):
        with self.assertRaises(mismatch.RunError):
            mismatch.read_values(CASES / "mismatch_garbled.csv")

    def test_garbled_log_fails(self):
        with self.assertRaises(mismatch.RunError):
            mismatch.read_run((CASES / "mismatch_garbled.log").read_text(), "case")

    def test_log_without_figure_fails(self):
        with self.assertRaises(mismatch.RunError):
            mismatch.read_run("charge_error_pct = 0.3\narray_extracted = 0\n", "case")

    def test_one_sample_fails(self):
        with self.assertRaises(mismatch.RunError):
            mismatch.summary([0.4])


class SectionTest(unittest.TestCase):
    def setUp(self):
        self.rows = mismatch.corner_rows([mismatch.read_folder(CASES / "mismatch_run")])
        self.new = mismatch.section(self.rows)

    def test_appended_when_absent(self):
        text = mismatch.replace_section("# Design notes\n\nText.\n", self.new)
        self.assertTrue(text.startswith("# Design notes\n\nText.\n\n" + mismatch.BEGIN))
        self.assertIn("| tt |", text)
        self.assertTrue(text.endswith(mismatch.END + "\n"))

    def test_replaced_in_place(self):
        old = f"# Notes\n\n{mismatch.BEGIN}\nold table\n{mismatch.END}\n\n## Later\n"
        text = mismatch.replace_section(old, self.new)
        self.assertNotIn("old table", text)
        self.assertTrue(text.endswith(mismatch.END + "\n\n## Later\n"))
        self.assertEqual(mismatch.replace_section(text, self.new), text)

    def test_broken_markers_fail(self):
        for text in (f"{mismatch.BEGIN}\n", f"{mismatch.END}\n{mismatch.BEGIN}\n", f"{mismatch.BEGIN}\n{mismatch.BEGIN}\n{mismatch.END}\n"):
            with self.assertRaises(mismatch.RunError):
                mismatch.replace_section(text, self.new)

    def test_notes_file_written(self):
        with tempfile.TemporaryDirectory() as folder:
            notes = pathlib.Path(folder) / "notes.md"
            notes.write_text("# Notes\n")
            with contextlib.redirect_stdout(io.StringIO()):
                mismatch.main([str(CASES / "mismatch_run"), "--notes", str(notes)])
            self.assertIn("| ss |", notes.read_text())

    def test_missing_input_leaves_notes_alone(self):
        with tempfile.TemporaryDirectory() as folder:
            notes = pathlib.Path(folder) / "notes.md"
            notes.write_text("# Notes\n")
            with self.assertRaises(SystemExit):
                mismatch.main([str(CASES / "mismatch_missing_log"), "--notes", str(notes)])
            self.assertEqual(notes.read_text(), "# Notes\n")


if __name__ == "__main__":
    unittest.main()
