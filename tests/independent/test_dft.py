"""Cases of dft.py: its tolerance, its reading of tclsh's output, a record of known content and a planted factor of 2."""

import math
import pathlib
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import dft  # noqa: E402
import tclrun  # noqa: E402

ROOT = dft.ROOT

GOOD = """thd_dbc = -64.7330
sfdr_db = 64.7367
hd2_dbc = -125.7622
hd3_dbc = -64.7367
spur_bin = 15
tone_mv = 692.1065
offset_mv = 1.2000
thd_first_dbc = -64.7337
hd3_first_dbc = -64.7461
thd_drift_db = 0.0007
hd3_drift_db = 0.0095
"""


def record(levels, amplitude=0.66):
    phase = 2 * math.pi * dft.CYCLES * numpy.arange(dft.COUNT) / dft.COUNT + 0.3
    values = amplitude * numpy.sin(phase)
    for harmonic, level in levels.items():
        values += amplitude * 10 ** (level / 20) * numpy.sin(harmonic * phase + 0.5)
    return values


class Agree(unittest.TestCase):
    def test_inside_the_tolerance_from_above_and_below(self):
        self.assertIsNone(dft.agree("thd_dbc", -60.0 + 0.0099, -60.0))
        self.assertIsNone(dft.agree("thd_dbc", -60.0 - 0.0099, -60.0))

    def test_just_past_the_tolerance_from_above_and_below(self):
        self.assertIn("thd_dbc: Tcl", dft.agree("thd_dbc", -60.0 + 0.0101, -60.0))
        self.assertIn("thd_dbc: Tcl", dft.agree("thd_dbc", -60.0 - 0.0101, -60.0))

    def test_the_tone_agrees_as_a_ratio(self):
        self.assertIsNone(dft.agree("tone_mv", 660.0 * 10 ** (0.0099 / 20), 660.0))
        self.assertIsNotNone(dft.agree("tone_mv", 660.0 * 10 ** (0.0101 / 20), 660.0))
        self.assertIsNotNone(dft.agree("tone_mv", 330.0, 660.0))
        self.assertIsNotNone(dft.agree("tone_mv", -660.0, 660.0))

    def test_the_offset_agrees_in_mv(self):
        self.assertIsNone(dft.agree("offset_mv", 1.0 + 0.0099, 1.0))
        self.assertIsNone(dft.agree("offset_mv", 1.0 - 0.0099, 1.0))
        self.assertIsNotNone(dft.agree("offset_mv", 1.0 + 0.0101, 1.0))
        self.assertIsNotNone(dft.agree("offset_mv", 2.0, 1.0))
        self.assertIsNotNone(dft.agree("offset_mv", -1.0, 1.0))

    def test_the_spur_bin_agrees_exactly(self):
        self.assertIsNone(dft.agree("spur_bin", 15.0, 15))
        self.assertIn("spur_bin: Tcl 16 against 15", dft.agree("spur_bin", 16.0, 15))


class Read(unittest.TestCase):
    def test_good(self):
        self.assertEqual(dft.read_figures(GOOD, "thd.tcl")["hd3_dbc"], -64.7367)

    def test_no_output(self):
        with self.assertRaisesRegex(dft.CheckError, r"^thd\.tcl: thd_dbc: missing$"):
            dft.read_figures("", "thd.tcl")

    def test_missing_key(self):
        text = GOOD.replace("hd3_drift_db = 0.0095\n", "")
        with self.assertRaisesRegex(dft.CheckError, r"^thd\.tcl: hd3_drift_db: missing$"):
            dft.read_figures(text, "thd.tcl")

    def test_garbled_number(self):
        text = GOOD.replace("-64.7367\nspur", "-64.73x7\nspur")
        with self.assertRaisesRegex(dft.CheckError, r"^thd\.tcl: hd3_dbc: expected a number, got '-64\.73x7'$"):
            dft.read_figures(text, "thd.tcl")

    def test_nan(self):
        text = GOOD.replace("-125.7622", "nan")
        with self.assertRaisesRegex(dft.CheckError, r"^thd\.tcl: hd2_dbc: expected a finite number"):
            dft.read_figures(text, "thd.tcl")

    def test_unparsed_line(self):
        with self.assertRaisesRegex(dft.CheckError, r"^thd\.tcl: unparsed line 'thd: record: not stationary'$"):
            dft.read_figures(GOOD + "thd: record: not stationary\n", "thd.tcl")

    def test_tclsh_error_names_the_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(dft.CheckError, r"lamhold/thd\.tcl: tclsh failed on tests/cases/thd_harmonics\.txt"):
                dft.tcl_figures(folder, "tests/cases/thd_harmonics.txt")

    def test_short_samples_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "short.txt"
            lines = (ROOT / dft.CASES[0]).read_text().splitlines()
            path.write_text("\n".join(lines[:-1]) + "\n")
            with self.assertRaisesRegex(dft.CheckError, r"short\.txt: 101 samples, expected 102$"):
                dft.read_samples(path)

    def test_garbled_samples_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "garbled.txt"
            lines = (ROOT / dft.CASES[0]).read_text().splitlines()
            path.write_text("\n".join(lines[:5] + [" 5.1e-07 0.6x"] + lines[6:]) + "\n")
            with self.assertRaisesRegex(dft.CheckError, r"garbled\.txt: line 6: '0\.6x' is not a number$"):
                dft.read_samples(path)


class Known(unittest.TestCase):
    def test_a_third_harmonic_at_minus_60_dbc(self):
        figures = dft.record_figures(record({3: -60.0}))
        self.assertAlmostEqual(figures["hd3_dbc"], -60.0, places=9)
        self.assertAlmostEqual(figures["thd_dbc"], -60.0, places=9)
        self.assertAlmostEqual(figures["sfdr_db"], 60.0, places=9)
        self.assertAlmostEqual(figures["tone"], 0.66, places=12)

    def test_harmonics_fold_and_the_larger_sets_sfdr(self):
        # HD7 folds from bin 35 to 16
        for hd3, hd7, spur in ((-70.0, -75.0, 15), (-75.0, -70.0, 16)):
            figures = dft.record_figures(record({3: hd3, 7: hd7}))
            self.assertEqual(figures["spur_bin"], spur)
            self.assertAlmostEqual(figures["sfdr_db"], 70.0, places=9)
            self.assertAlmostEqual(figures["thd_dbc"], 10 * math.log10(10 ** -7 + 10 ** -7.5), places=9)


    def test_the_offset_is_the_mean_of_the_second_record(self):
        values = numpy.concatenate((record({3: -66.0}) - 0.004, record({3: -66.0}) + 0.0015))
        self.assertAlmostEqual(dft.numpy_figures(values)["offset_mv"], 1.5, places=9)


class Planted(unittest.TestCase):
    def test_the_tree_passes(self):
        run = tclrun.run_check(ROOT / "tests/independent/dft.py", ROOT)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)

    def test_half_amplitude_fails(self):
        run = tclrun.planted(ROOT / "tests/independent/dft.py", ROOT, ROOT / "tests/faults/dft_half_amplitude.patch")
        self.assertEqual(run.returncode, 1)
        self.assertIn("dft: tests/cases/thd_samples_tt.txt: tone_mv: Tcl 346.053 against 692.107", run.stderr)


if __name__ == "__main__":
    unittest.main()
