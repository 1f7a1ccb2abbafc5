#!/usr/bin/env python3
"""Hold the rows of specs/sha.spec, as bin/lamhold spec --json gives them, to the locked signoff/sha.limits.toml."""

import argparse
import json
import math
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
SPEC = "specs/sha.spec"
LIMITS = "signoff/sha.limits.toml"

CORNER_FIELDS = ("process", "vdd", "temp", "res", "cap")


class CheckError(Exception):
    pass


def spec_json(root, spec):
    try:
        run = subprocess.run(["tclsh", "bin/lamhold", "spec", "--json", spec], cwd=root,
                             capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f"{spec}: tclsh did not run: {error}") from error
    if run.returncode != 0:
        raise CheckError(f"{spec}: bin/lamhold spec failed: {run.stderr.strip()}")
    return run.stdout


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise CheckError(f"{path}: cannot be read: {error.strerror}") from None


def read_spec(text, source):
    """Rows and corners of the spec JSON, each by name."""
    try:
        spec = json.loads(text)
    except json.JSONDecodeError as error:
        raise CheckError(f"{source}: not JSON: {error}") from None
    if not isinstance(spec, dict) or not isinstance(spec.get("rows"), list) \
            or not isinstance(spec.get("corners"), list):
        raise CheckError(f"{source}: expected an object with lists of rows and corners")
    rows = named(spec["rows"], source, "rows")
    corners = {}
    for name, corner in named(spec["corners"], source, "corners").items():
        # the numbers of a corner carry their units
        corners[name] = {field: value["value"] if isinstance(value, dict) else value
                         for field, value in corner.items()}
    return rows, corners


def read_limits(text, source):
    try:
        limits = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{source}: not TOML: {error}") from None
    return named(limits.get("spec", []), source, "spec"), named(limits.get("corner", []), source, "corner")


def named(entries, source, section):
    found = {}
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise CheckError(f"{source}: {section}: expected entries with a name, got {entry!r}")
        if entry["name"] in found:
            raise CheckError(f"{source}: {section}.{entry['name']}: given twice")
        found[entry["name"]] = entry
    return found


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def show(value):
    return f"{value:g}" if number(value) else repr(value)


def sense(row):
    return " and ".join(bound for bound in ("min", "max") if bound in row) or "none"


def compare_row(name, spec, lock):
    """The differences of one row, each naming the row and the field."""
    differences = []
    if sense(spec) != sense(lock):
        differences.append(f"{name}: sense: spec {sense(spec)}, limits {sense(lock)}")
    for bound in ("min", "max"):
        if bound in spec and bound in lock:
            if not number(spec[bound]):
                differences.append(f"{name}: {bound}: spec {spec[bound]!r} is not a number")
            elif spec[bound] != lock[bound]:
                differences.append(f"{name}: {bound}: spec {show(spec[bound])}, limits {show(lock[bound])}")
    stretch = lock.get("stretch", False)
    if not isinstance(spec.get("stretch"), bool):
        differences.append(f"{name}: stretch: spec {spec.get('stretch')!r} is not true or false")
    elif spec["stretch"] != stretch:
        differences.append(f"{name}: stretch: spec {str(spec['stretch']).lower()}, limits {str(stretch).lower()}")
    for field in ("figure", "unit", "corners", "samples", "statistic"):
        if spec.get(field) != lock.get(field):
            differences.append(f"{name}: {field}: spec {spec.get(field)!r}, limits {lock.get(field)!r}")
    return differences


def compare_corner(name, spec, lock):
    return [f"corner {name}: {field}: spec {spec.get(field)!r}, limits {lock.get(field)!r}"
            for field in CORNER_FIELDS if spec.get(field) != lock.get(field)]


def compare(spec_rows, lock_rows, spec_corners, lock_corners):
    """Lines of the rows and corners compared, and the differences found."""
    lines = []
    differences = []
    for kind, spec_side, lock_side, check in (("row", spec_rows, lock_rows, compare_row),
                                               ("corner", spec_corners, lock_corners, compare_corner)):
        for name in lock_side:
            if name not in spec_side:
                differences.append(f"{kind} {name}: in the limits, missing from the spec")
        for name in spec_side:
            if name not in lock_side:
                differences.append(f"{kind} {name}: in the spec, missing from the limits")
        for name in lock_side:
            if name in spec_side:
                found = check(name, spec_side[name], lock_side[name])
                differences.extend(found)
                lines.append(describe(kind, name, lock_side[name], not found))
    return lines, differences


def describe(kind, name, lock, agrees):
    if kind == "row":
        bounds = "  ".join(f"{bound} {show(lock[bound])}" for bound in ("min", "max") if bound in lock)
        status = "stretch" if lock.get("stretch", False) else "binding"
        text = f"{bounds} {lock.get('unit', '')}  {status}"
    else:
        text = f"{lock.get('process')} {show(lock.get('vdd'))} V {show(lock.get('temp'))} C"
    return f"{kind:6s} {name:15s} {text:30s} {'ok' if agrees else 'FAIL'}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", help="spec JSON to read instead of running bin/lamhold spec --json " + SPEC)
    parser.add_argument("--limits", default=str(ROOT / LIMITS), help="locked limits, TOML")
    arguments = parser.parse_args()

    try:
        if arguments.json is None:
            source = SPEC
            text = spec_json(ROOT, SPEC)
        else:
            source = arguments.json
            text = read_text(source)
        spec_rows, spec_corners = read_spec(text, source)
        lock_rows, lock_corners = read_limits(read_text(arguments.limits), arguments.limits)
        if not lock_rows:
            raise CheckError(f"{arguments.limits}: no [[spec]] rows")
    except CheckError as error:
        print(f"spec_lock: {error}", file=sys.stderr)
        return 1

    lines, differences = compare(spec_rows, lock_rows, spec_corners, lock_corners)
    for line in lines:
        print(line)
    for difference in differences:
        print(f"spec_lock: {difference}", file=sys.stderr)
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
