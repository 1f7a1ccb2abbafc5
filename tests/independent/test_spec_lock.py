"""Cases of spec_lock.py: planted differences in the spec JSON, and specs that cannot be read."""

import json
import pathlib
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spec_lock  # noqa: E402

ROOT = spec_lock.ROOT
SCRIPT = ROOT / "tests/independent/spec_lock.py"


def run_lock(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=120)


class Planted(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.spec = json.loads(spec_lock.spec_json(ROOT, spec_lock.SPEC))
        cls.folder = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def edited(self, name, edit):
        spec = json.loads(json.dumps(self.spec))
        edit(spec)
        path = pathlib.Path(self.folder.name) / f"{name}.json"
        path.write_text(json.dumps(spec))
        return str(path)

    def row(self, spec, name):
        return next(row for row in spec["rows"] if row["name"] == name)

    def test_the_tree_passes(self):
        run = run_lock()
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertIn("settling", run.stdout)
        self.assertEqual(run.stderr, "")

    def test_the_unedited_json_passes(self):
        run = run_lock("--json", self.edited("same", lambda spec: None))
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)

    def test_a_limit_just_past_the_lock_fails(self):
        def edit(spec):
            self.row(spec, "settling")["max"] = 5.001
        run = run_lock("--json", self.edited("settling", edit))
        self.assertEqual(run.returncode, 1)
        self.assertIn("spec_lock: settling: max: spec 5.001, limits 5", run.stderr)

    def test_a_missing_row_fails(self):
        def edit(spec):
            spec["rows"] = [row for row in spec["rows"] if row["name"] != "area"]
        run = run_lock("--json", self.edited("missing", edit))
        self.assertEqual(run.returncode, 1)
        self.assertIn("spec_lock: row area: in the limits, missing from the spec", run.stderr)

    def test_an_extra_row_fails(self):
        def edit(spec):
            spec["rows"].append(dict(self.row(spec, "area"), name="area_again"))
        run = run_lock("--json", self.edited("extra", edit))
        self.assertEqual(run.returncode, 1)
        self.assertIn("spec_lock: row area_again: in the spec, missing from the limits", run.stderr)

    def test_min_where_the_lock_has_max_fails(self):
        def edit(spec):
            row = self.row(spec, "thd")
            row["min"] = row.pop("max")
        run = run_lock("--json", self.edited("sense", edit))
        self.assertEqual(run.returncode, 1)
        self.assertIn("spec_lock: thd: sense: spec min, limits max", run.stderr)

    def test_a_flipped_stretch_flag_fails(self):
        def edit(spec):
            self.row(spec, "sfdr_low")["stretch"] = False
        run = run_lock("--json", self.edited("stretch", edit))
        self.assertEqual(run.returncode, 1)
        self.assertIn("spec_lock: sfdr_low: stretch: spec false, limits true", run.stderr)

    def test_a_moved_corner_fails(self):
        def edit(spec):
            corner = next(corner for corner in spec["corners"] if corner["name"] == "ss_hot")
            corner["temp"]["value"] = 120
        run = run_lock("--json", self.edited("corner", edit))
        self.assertEqual(run.returncode, 1)
        self.assertIn("spec_lock: corner ss_hot: temp: spec 120, limits 125", run.stderr)

    def test_garbled_json_fails_naming_the_file(self):
        path = pathlib.Path(self.folder.name) / "garbled.json"
        path.write_text(json.dumps(self.spec)[:-40])
        run = run_lock("--json", str(path))
        self.assertEqual(run.returncode, 1)
        self.assertIn(f"spec_lock: {path}: not JSON", run.stderr)
        self.assertEqual(run.stdout, "")

    def test_a_missing_json_file_fails_naming_it(self):
        path = pathlib.Path(self.folder.name) / "absent.json"
        run = run_lock("--json", str(path))
        self.assertEqual(run.returncode, 1)
        self.assertIn(f"spec_lock: {path}: cannot be read", run.stderr)

    def test_limits_without_rows_fail(self):
        path = pathlib.Path(self.folder.name) / "empty.toml"
        path.write_text('kind = "analog"\n')
        run = run_lock("--json", self.edited("same", lambda spec: None), "--limits", str(path))
        self.assertEqual(run.returncode, 1)
        self.assertIn(f"spec_lock: {path}: no [[spec]] rows", run.stderr)


class Produce(unittest.TestCase):
    def test_a_failing_lamhold_spec_names_the_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(spec_lock.CheckError, r"^specs/sha\.spec: bin/lamhold spec failed"):
                spec_lock.spec_json(folder, spec_lock.SPEC)

    def test_rows_without_names_are_refused(self):
        with self.assertRaisesRegex(spec_lock.CheckError, r"^x\.json: rows: expected entries with a name"):
            spec_lock.read_spec('{"rows": [{"figure": "a.b"}], "corners": []}', "x.json")

    def test_a_limit_that_is_not_a_number_is_a_difference(self):
        found = spec_lock.compare_row("supply", {"max": "3", "stretch": False},
                                      {"max": 3})
        self.assertIn("supply: max: spec '3' is not a number", found)


if __name__ == "__main__":
    unittest.main()
