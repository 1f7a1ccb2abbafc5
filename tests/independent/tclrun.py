"""Runs of the project's Tcl and the figures they print, for the independent checks."""

import math
import pathlib
import shutil
import subprocess
import sys
import tempfile


class CheckError(Exception):
    pass


def run_tcl(script, source, label=""):
    # from a file, because tclsh reading stdin goes on after an error
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as file:
        file.write(script)
        file.flush()
        try:
            run = subprocess.run(["tclsh", file.name], capture_output=True, text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise CheckError(f"{source}: tclsh did not run{label}: {error}") from error
    if run.returncode != 0:
        raise CheckError(f"{source}: tclsh failed{label}: {run.stderr.strip()}")
    return run.stdout


def read_figures(text, source, keys, equals):
    """Lines of 'name = value' (equals) or 'name value', every key once."""
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if equals and len(words) == 3 and words[1] == "=":
            name, value = words[0], words[2]
        elif not equals and len(words) == 2:
            name, value = words
        else:
            name, value = None, None
        if name not in keys:
            raise CheckError(f"{source}: unparsed line '{line}'")
        try:
            number = float(value)
        except ValueError:
            raise CheckError(f"{source}: {name}: expected a number, got '{value}'") from None
        if not math.isfinite(number):
            raise CheckError(f"{source}: {name}: expected a finite number, got '{value}'")
        figures[name] = number
    for name in keys:
        if name not in figures:
            raise CheckError(f"{source}: {name}: missing")
    return figures


def planted(script, root, patch):
    """Runs a check on a copy of lamhold/ with a deliberate test bug applied."""
    with tempfile.TemporaryDirectory() as folder:
        shutil.copytree(pathlib.Path(root) / "lamhold", pathlib.Path(folder) / "lamhold")
        subprocess.run(["patch", "-s", "-p1", "-d", folder, "-i", str(patch)], check=True)
        return run_check(script, folder)


def run_check(script, root):
    return subprocess.run([sys.executable, str(script), "--root", str(root)],
                          capture_output=True, text=True, timeout=120)


def read_samples(path, wanted):
    """The samples of a file that the post scripts write: a header, then a time and a sample a line."""
    lines = pathlib.Path(path).read_text().split("\n")
    if lines[0].split() != ["time", "sample"]:
        raise CheckError(f"{path}: line 1: expected the header 'time sample'")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise CheckError(f"{path}: line {number}: expected a time and a sample")
        try:
            values.append(float(words[1]))
        except ValueError:
            raise CheckError(f"{path}: line {number}: '{words[1]}' is not a number") from None
    if len(values) != wanted:
        raise CheckError(f"{path}: {len(values)} samples, expected {wanted}")
    return values


def compare_cases(tag, cases, keys, tcl_figures, second_figures, agree):
    """Prints each figure of each case from the Tcl and a second way; 1 when any disagrees or a case cannot be read."""
    failed = 0
    for case in cases:
        try:
            tcl = tcl_figures(case)
            second = second_figures(case)
        except CheckError as error:
            print(f"{tag}: {error}", file=sys.stderr)
            return 1
        for name in keys:
            reason = agree(name, tcl[name], second[name])
            print(f"{case} {name:16s} Tcl {tcl[name]:12.4f}  numpy {second[name]:12.4f}  {'ok' if reason is None else 'FAIL'}")
            if reason is not None:
                print(f"{tag}: {case}: {reason}", file=sys.stderr)
                failed += 1
    return 1 if failed else 0
