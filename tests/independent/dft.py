#!/usr/bin/env python3
"""Figures of held-sample records by numpy.fft against the direct DFT of lamhold/dft.tcl and lamhold/thd.tcl."""

import argparse
import math
import pathlib
import sys

import numpy

import tclrun
from tclrun import CheckError, run_tcl  # noqa: F401, the tests read CheckError here

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOLERANCE_DB = 0.01

# The samples of the thd bench on the schematic at tt, and a synthetic pair
# of records with every harmonic from 2 to 9, an offset and an HD3 that
# moves by 0.05 dB from the first record to the second.
CASES = ("tests/cases/thd_samples_tt.txt", "tests/cases/thd_harmonics.txt")

COUNT = 51
CYCLES = 5
RECORDS = 2
HARMONICS = range(2, 10)

KEYS = ("thd_dbc", "sfdr_db", "hd2_dbc", "hd3_dbc", "spur_bin", "tone_mv", "offset_mv",
        "thd_first_dbc", "hd3_first_dbc", "thd_drift_db", "hd3_drift_db")

SCRIPT = """
lappend auto_path {{{root}}}
package require lamhold
set file {{{file}}}
puts [lamhold::thd::report [lamhold::thd::analyse [lamhold::thd::read_samples $file] $file]]
"""


def tcl_figures(root, case):
    source = f"{root}/lamhold/thd.tcl"
    text = run_tcl(SCRIPT.format(root=root, file=ROOT / case), source, f" on {case}")
    return read_figures(text, f"{source} on {case}")


def read_figures(text, source):
    return tclrun.read_figures(text, source, KEYS, equals=True)


def read_samples(path):
    return numpy.array(tclrun.read_samples(path, COUNT * RECORDS))


def folded(index):
    bin_ = index % COUNT
    return COUNT - bin_ if 2 * bin_ > COUNT else bin_


def record_figures(values):
    amplitudes = 2 * numpy.abs(numpy.fft.rfft(values)) / len(values)
    tone = amplitudes[CYCLES]
    levels = {k: 20 * math.log10(amplitudes[folded(k * CYCLES)] / tone) for k in HARMONICS}
    power = sum(amplitudes[folded(k * CYCLES)] ** 2 for k in HARMONICS)
    others = amplitudes.copy()
    others[0] = 0.0
    others[CYCLES] = 0.0
    spur = int(numpy.argmax(others))
    return {
        "tone": tone,
        "thd_dbc": 10 * math.log10(power / tone ** 2),
        "sfdr_db": 20 * math.log10(tone / others[spur]),
        "spur_bin": spur,
        **{f"hd{k}_dbc": level for k, level in levels.items()},
    }


def numpy_figures(values):
    first = record_figures(values[:COUNT])
    second = record_figures(values[COUNT:])
    return {
        "thd_dbc": second["thd_dbc"],
        "sfdr_db": second["sfdr_db"],
        "hd2_dbc": second["hd2_dbc"],
        "hd3_dbc": second["hd3_dbc"],
        "spur_bin": second["spur_bin"],
        "tone_mv": 1e3 * second["tone"],
        "offset_mv": 1e3 * float(numpy.mean(values[COUNT:])),
        "thd_first_dbc": first["thd_dbc"],
        "hd3_first_dbc": first["hd3_dbc"],
        "thd_drift_db": second["thd_dbc"] - first["thd_dbc"],
        "hd3_drift_db": second["hd3_dbc"] - first["hd3_dbc"],
    }


def agree(name, tcl, second, tolerance=TOLERANCE_DB):
    """None when the Tcl figure agrees with numpy's, else the reason.

    dB figures agree within the tolerance, the tone within the same ratio
    in dB, the offset in mV within the tolerance's number, and the spur's
    bin exactly.
    """
    if name == "spur_bin":
        if tcl == second:
            return None
        return f"{name}: Tcl {tcl:g} against {second:g}"
    if name == "tone_mv":
        if tcl > 0 and second > 0 and abs(20 * math.log10(tcl / second)) <= tolerance:
            return None
    elif abs(tcl - second) <= tolerance:
        return None
    return f"{name}: Tcl {tcl:.6g} against {second:.6g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=str(ROOT), help="folder that holds lamhold/")
    arguments = parser.parse_args()

    return tclrun.compare_cases("dft", CASES, KEYS, lambda case: tcl_figures(arguments.root, case),
                                lambda case: numpy_figures(read_samples(ROOT / case)), agree)


if __name__ == "__main__":
    sys.exit(main())
