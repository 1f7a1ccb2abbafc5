#!/usr/bin/env python3
"""Figures of the sndr bench's held samples by numpy.fft against lamhold/sndr.tcl."""

import argparse
import math
import pathlib
import sys

import numpy

import tclrun
from tclrun import CheckError, run_tcl  # noqa: F401, the tests read CheckError here

ROOT = pathlib.Path(__file__).resolve().parents[2]

# The samples of the sndr bench on the schematic at tt: two twin records
# without noise, then two with it.
CASES = ("tests/cases/sndr_samples_tt.txt",)

COUNT = 25
CYCLES = 12
TWIN = 2
NOISY = 2
HARMONICS = range(2, 10)

# each key with its kind of agreement: dB within TOLERANCE_DB, a ratio in
# dB within the same, or an absolute difference in its own unit
TOLERANCE_DB = 0.01
KEYS = {
    "sndr_db": ("db", TOLERANCE_DB), "sfdr_db": ("db", TOLERANCE_DB), "thd_dbc": ("db", TOLERANCE_DB),
    "hd3_dbc": ("db", TOLERANCE_DB), "thd_noisy_dbc": ("db", TOLERANCE_DB), "sfdr_noisy_db": ("db", TOLERANCE_DB),
    "snr_db": ("db", TOLERANCE_DB), "enob": ("absolute", 0.002), "spur_bin": ("exact", 0),
    "noise_uv": ("ratio", TOLERANCE_DB), "twin_uv": ("ratio", TOLERANCE_DB), "tone_mv": ("ratio", TOLERANCE_DB),
    "tone_drift_db": ("absolute", 1e-4), "tone_turn_mrad": ("absolute", 1e-3), "offset_drift_uv": ("absolute", 0.01),
}

SCRIPT = """
lappend auto_path {{{root}}}
package require lamhold
set file {{{file}}}
set values [lamhold::bench::column [lamhold::bench::wave $file] sample $file]
set figures [lamhold::sndr::analyse $values $file]
foreach name {{{keys}}} {{
    puts "$name = [format %.9g [dict get $figures $name]]"
}}
"""


def tcl_figures(root, case):
    source = f"{root}/lamhold/sndr.tcl"
    text = run_tcl(SCRIPT.format(root=root, file=ROOT / case, keys=" ".join(KEYS)), source, f" on {case}")
    return read_figures(text, f"{source} on {case}")


def read_figures(text, source):
    return tclrun.read_figures(text, source, tuple(KEYS), equals=True)


def read_samples(path):
    return numpy.array(tclrun.read_samples(path, COUNT * (TWIN + NOISY)))


def folded(index):
    bin_ = index % COUNT
    return COUNT - bin_ if 2 * bin_ > COUNT else bin_


def powers(records):
    """The power of bins 0 to COUNT // 2, averaged over the records, as peak amplitude squared."""
    amplitudes = 2 * numpy.abs(numpy.fft.rfft(records, axis=1)) / COUNT
    amplitudes[:, 0] /= 2
    return numpy.mean(amplitudes ** 2, axis=0)


def parts(power):
    tone = power[CYCLES]
    others = power.copy()
    others[0] = 0.0
    others[CYCLES] = 0.0
    harmonics = sum(power[folded(k * CYCLES)] for k in HARMONICS)
    return tone, float(numpy.sum(others)), harmonics, int(numpy.argmax(others)), float(numpy.max(others))


def numpy_figures(values):
    records = values.reshape(TWIN + NOISY, COUNT)
    twin, noisy = records[:TWIN], records[TWIN:]
    reference = twin[-1]

    tone, rest, harmonics, _, largest = parts(powers(noisy))
    sndr = 10 * math.log10(tone / rest)
    twin_tone, _, twin_harmonics, spur, twin_largest = parts(powers(twin))
    twin_power = powers(twin)
    moved = twin[-1] - twin[0]
    noise = (noisy - reference).ravel()

    phasors = numpy.fft.rfft(records, axis=1)[:, CYCLES]
    base = phasors[TWIN - 1]
    drifts = 20 * numpy.log10(numpy.abs(phasors) / numpy.abs(base))
    turns = 1e3 * numpy.angle(phasors / base)
    return {
        "sndr_db": sndr,
        "enob": (sndr - 10 * math.log10(1.5)) / (20 * math.log10(2)),
        "thd_noisy_dbc": 10 * math.log10(harmonics / tone),
        "sfdr_noisy_db": 10 * math.log10(tone / largest),
        "tone_mv": 1e3 * math.sqrt(tone),
        "thd_dbc": 10 * math.log10(twin_harmonics / twin_tone),
        "sfdr_db": 10 * math.log10(twin_tone / twin_largest),
        "spur_bin": spur,
        "hd3_dbc": 10 * math.log10(twin_power[folded(3 * CYCLES)] / twin_tone),
        "twin_uv": 1e6 * math.sqrt(numpy.mean(moved ** 2)),
        "offset_drift_uv": 1e6 * float(numpy.mean(twin[-1]) - numpy.mean(twin[0])),
        "tone_drift_db": float(drifts[numpy.argmax(numpy.abs(drifts))]),
        "tone_turn_mrad": float(turns[numpy.argmax(numpy.abs(turns))]),
        "noise_uv": 1e6 * math.sqrt(numpy.mean(noise ** 2)),
        "snr_db": 10 * math.log10(tone / 2 / numpy.mean(noise ** 2)),
    }


def agree(name, tcl, second):
    """None when the Tcl figure agrees with numpy's, else the reason."""
    kind, tolerance = KEYS[name]
    if kind == "exact":
        good = tcl == second
    elif kind == "ratio":
        good = tcl > 0 and second > 0 and abs(20 * math.log10(tcl / second)) <= tolerance
    else:
        good = abs(tcl - second) <= tolerance
    if good:
        return None
    return f"{name}: Tcl {tcl:.6g} against {second:.6g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=str(ROOT), help="folder that holds lamhold/")
    arguments = parser.parse_args()

    return tclrun.compare_cases("sndr", CASES, KEYS, lambda case: tcl_figures(arguments.root, case),
                                lambda case: numpy_figures(read_samples(ROOT / case)), agree)


if __name__ == "__main__":
    sys.exit(main())
