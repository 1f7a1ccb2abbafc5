"""Cases of solves.py: its tolerance, its reading of tclsh's output and a planted sign."""

import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import solves  # noqa: E402
import tclrun  # noqa: E402

ROOT = solves.ROOT


class Agree(unittest.TestCase):
    def test_inside_the_tolerance_from_above_and_below(self):
        self.assertIsNone(solves.agree("x", 1.5 * (1 + 0.9e-6), 1.5))
        self.assertIsNone(solves.agree("x", 1.5 * (1 - 0.9e-6), 1.5))

    def test_just_past_the_tolerance_from_above_and_below(self):
        self.assertIn("x: Tcl", solves.agree("x", 1.5 * (1 + 1.1e-6), 1.5))
        self.assertIn("x: Tcl", solves.agree("x", 1.5 * (1 - 1.1e-6), 1.5))

    def test_negative_values(self):
        self.assertIsNone(solves.agree("x", -2.0 * (1 + 0.9e-6), -2.0))
        self.assertIsNotNone(solves.agree("x", -2.0, 2.0))


class Read(unittest.TestCase):
    good = "strobe_root 1.2564\nstrobe_optimum 1.5008\naperture 1.5e-9\n"

    def test_good(self):
        self.assertEqual(solves.read_values(self.good, "eq.tcl")["aperture"], 1.5e-9)

    def test_missing_key(self):
        text = self.good.replace("aperture 1.5e-9\n", "")
        with self.assertRaisesRegex(solves.CheckError, r"^eq\.tcl: aperture: missing$"):
            solves.read_values(text, "eq.tcl")

    def test_garbled_number(self):
        text = self.good.replace("1.5008", "1.5O08")
        with self.assertRaisesRegex(solves.CheckError, r"^eq\.tcl: strobe_optimum: expected a number, got '1\.5O08'$"):
            solves.read_values(text, "eq.tcl")

    def test_nan(self):
        text = self.good.replace("1.2564", "nan")
        with self.assertRaisesRegex(solves.CheckError, r"^eq\.tcl: strobe_root: expected a finite number"):
            solves.read_values(text, "eq.tcl")

    def test_unparsed_line(self):
        with self.assertRaisesRegex(solves.CheckError, r"^eq\.tcl: unparsed line 'warning: slow'$"):
            solves.read_values(self.good + "warning: slow\n", "eq.tcl")

    def test_tclsh_error_names_the_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(solves.CheckError, r"lamhold/equations\.tcl: tclsh failed"):
                solves.tcl_values(folder)


class Planted(unittest.TestCase):
    def test_the_tree_passes(self):
        run = tclrun.run_check(ROOT / "tests/independent/solves.py", ROOT)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)

    def test_aperture_sign_fails(self):
        run = tclrun.planted(ROOT / "tests/independent/solves.py", ROOT, ROOT / "tests/faults/aperture_sign.patch")
        self.assertEqual(run.returncode, 1)
        self.assertIn("solves: aperture: Tcl", run.stderr)


if __name__ == "__main__":
    unittest.main()
