"""Cases of sndr.py: its tolerances, its reading of tclsh's output, records of known content and a planted factor of 2."""

import math
import pathlib
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import sndr  # noqa: E402
import tclrun  # noqa: E402

ROOT = sndr.ROOT

GOOD = "".join(f"{name} = {value}\n" for name, value in (
    ("sndr_db", "62.9141"), ("sfdr_db", "65.5531"), ("thd_dbc", "-65.4601"), ("hd3_dbc", "-65.5531"),
    ("thd_noisy_dbc", "-63.6814"), ("sfdr_noisy_db", "65.3658"), ("snr_db", "66.4171"), ("enob", "10.1573"),
    ("spur_bin", "11"), ("noise_uv", "233.424"), ("twin_uv", "5.9821"), ("tone_mv", "691.0635"),
    ("tone_drift_db", "-0.0013"), ("tone_turn_mrad", "-0.1083"), ("offset_drift_uv", "-0.3663")))


def records(extra=0.0, twin_extra=None):
    """Two twin records and two with noise: a 0.5 V tone in bin 12, HD3 at -60 dBc in bin 11,
    and in the records with noise a sine of `extra` V in bin 5."""
    index = numpy.arange(sndr.COUNT)
    base = 0.5 * numpy.cos(2 * math.pi * 12 * index / 25) + 0.5e-3 * numpy.cos(2 * math.pi * 36 * index / 25)
    rows = []
    for number in range(4):
        row = base.copy()
        if number >= 2:
            row += extra * numpy.sin(2 * math.pi * 5 * index / 25)
        if twin_extra is not None and number == 0:
            row += twin_extra
        rows.append(row)
    return numpy.concatenate(rows)


class Agree(unittest.TestCase):
    def test_db_inside_and_just_past_from_above_and_below(self):
        self.assertIsNone(sndr.agree("sndr_db", 60.0 + 0.0099, 60.0))
        self.assertIsNone(sndr.agree("sndr_db", 60.0 - 0.0099, 60.0))
        self.assertIn("sndr_db: Tcl", sndr.agree("sndr_db", 60.0 + 0.0101, 60.0))
        self.assertIn("sndr_db: Tcl", sndr.agree("sndr_db", 60.0 - 0.0101, 60.0))

    def test_noise_agrees_as_a_ratio(self):
        self.assertIsNone(sndr.agree("noise_uv", 200.0 * 10 ** (0.0099 / 20), 200.0))
        self.assertIsNone(sndr.agree("noise_uv", 200.0 / 10 ** (0.0099 / 20), 200.0))
        self.assertIsNotNone(sndr.agree("noise_uv", 200.0 * 10 ** (0.0101 / 20), 200.0))
        self.assertIsNotNone(sndr.agree("noise_uv", 100.0, 200.0))
        self.assertIsNotNone(sndr.agree("noise_uv", -200.0, 200.0))

    def test_the_tone_turn_agrees_in_mrad(self):
        self.assertIsNone(sndr.agree("tone_turn_mrad", 0.1 + 0.00099, 0.1))
        self.assertIsNotNone(sndr.agree("tone_turn_mrad", 0.1 + 0.00101, 0.1))
        self.assertIsNotNone(sndr.agree("tone_turn_mrad", -0.1, 0.1))

    def test_the_spur_bin_agrees_exactly(self):
        self.assertIsNone(sndr.agree("spur_bin", 11.0, 11))
        self.assertIn("spur_bin: Tcl 10 against 11", sndr.agree("spur_bin", 10.0, 11))


class Read(unittest.TestCase):
    def test_good(self):
        self.assertEqual(sndr.read_figures(GOOD, "sndr.tcl")["noise_uv"], 233.424)

    def test_no_output(self):
        with self.assertRaisesRegex(sndr.CheckError, r"^sndr\.tcl: sndr_db: missing$"):
            sndr.read_figures("", "sndr.tcl")

    def test_missing_key(self):
        with self.assertRaisesRegex(sndr.CheckError, r"^sndr\.tcl: offset_drift_uv: missing$"):
            sndr.read_figures(GOOD.replace("offset_drift_uv = -0.3663\n", ""), "sndr.tcl")

    def test_garbled_number(self):
        with self.assertRaisesRegex(sndr.CheckError, r"^sndr\.tcl: noise_uv: expected a number, got '233\.4x4'$"):
            sndr.read_figures(GOOD.replace("233.424", "233.4x4"), "sndr.tcl")

    def test_infinite(self):
        with self.assertRaisesRegex(sndr.CheckError, r"^sndr\.tcl: snr_db: expected a finite number"):
            sndr.read_figures(GOOD.replace("66.4171", "inf"), "sndr.tcl")

    def test_unparsed_line(self):
        with self.assertRaisesRegex(sndr.CheckError, r"^sndr\.tcl: unparsed line 'sndr: record: no tone'$"):
            sndr.read_figures(GOOD + "sndr: record: no tone\n", "sndr.tcl")

    def test_tclsh_error_names_the_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(sndr.CheckError, r"lamhold/sndr\.tcl: tclsh failed on tests/cases/sndr_samples_tt\.txt"):
                sndr.tcl_figures(folder, "tests/cases/sndr_samples_tt.txt")

    def test_short_and_garbled_samples_files(self):
        lines = (ROOT / sndr.CASES[0]).read_text().splitlines()
        with tempfile.TemporaryDirectory() as folder:
            short = pathlib.Path(folder) / "short.txt"
            short.write_text("\n".join(lines[:-1]) + "\n")
            with self.assertRaisesRegex(sndr.CheckError, r"short\.txt: 99 samples, expected 100$"):
                sndr.read_samples(short)
            garbled = pathlib.Path(folder) / "garbled.txt"
            garbled.write_text("\n".join(lines[:5] + [" 5.1e-07 0.6x"] + lines[6:]) + "\n")
            with self.assertRaisesRegex(sndr.CheckError, r"garbled\.txt: line 6: '0\.6x' is not a number$"):
                sndr.read_samples(garbled)


class Known(unittest.TestCase):
    def test_a_tone_hd3_and_a_sine_by_hand(self):
        # SNDR -10 log(1e-6 + 1e-6), SNR 60 dB, noise 0.5 mV / sqrt 2
        figures = sndr.numpy_figures(records(0.5e-3))
        self.assertAlmostEqual(figures["sndr_db"], 10 * math.log10(5e5), places=9)
        self.assertAlmostEqual(figures["snr_db"], 60.0, places=9)
        self.assertAlmostEqual(figures["noise_uv"], 1e6 * 0.5e-3 / math.sqrt(2), places=6)
        self.assertAlmostEqual(figures["thd_dbc"], -60.0, places=9)
        self.assertAlmostEqual(figures["sfdr_db"], 60.0, places=9)
        self.assertAlmostEqual(figures["tone_mv"], 500.0, places=9)
        self.assertEqual(figures["spur_bin"], 11)

    def test_the_twin_difference_and_its_offset(self):
        figures = sndr.numpy_figures(records(0.0, twin_extra=-2e-6))
        self.assertAlmostEqual(figures["twin_uv"], 2.0, places=6)
        self.assertAlmostEqual(figures["offset_drift_uv"], 2.0, places=6)


class Planted(unittest.TestCase):
    def test_the_tree_passes(self):
        run = tclrun.run_check(ROOT / "tests/independent/sndr.py", ROOT)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)

    def test_half_noise_fails(self):
        run = tclrun.planted(ROOT / "tests/independent/sndr.py", ROOT, ROOT / "tests/faults/sndr_noise_half.patch")
        self.assertEqual(run.returncode, 1)
        self.assertIn("sndr: tests/cases/sndr_samples_tt.txt: noise_uv: Tcl 116.712 against 233.424", run.stderr)


if __name__ == "__main__":
    unittest.main()
