#!/usr/bin/env python3
"""Solve the time-constant paper's optima a second way and compare them with lamhold/equations.tcl."""

import argparse
import math
import pathlib
import sys

from scipy.optimize import brentq, minimize_scalar
from scipy.special import lambertw

import tclrun
from tclrun import CheckError, run_tcl

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOLERANCE = 1e-6

# one point of eq. 11: tau1 = 1 ns, t_r = 1.12 ns
TAU1 = 1e-9
RISE = 1.12e-9

SCRIPT = """
lappend auto_path {{{root}}}
package require lamhold
namespace import lamhold::equations::*
puts "strobe_root [strobe_root]"
puts "strobe_optimum [strobe_optimum]"
puts "aperture [aperture {tau1} {rise}]"
"""

KEYS = ("strobe_root", "strobe_optimum", "aperture")


def tcl_values(root):
    source = f"{root}/lamhold/equations.tcl"
    text = run_tcl(SCRIPT.format(root=root, tau1=TAU1, rise=RISE), source)
    return read_values(text, source)


def read_values(text, source):
    return tclrun.read_figures(text, source, KEYS, equals=False)


def rise_time(tau1, tau2):
    signal = 1 - math.exp(-tau2 / tau1)
    return tau1 * math.log((1 - 0.1 * signal) / (1 - 0.9 * signal))


def strobe_root():
    # e^x = 2x + 1 with u = x + 1/2 is -u e^-u = -1/(2 sqrt(e)), whose
    # lower branch of Lambert's W is the non-zero root
    closed = -lambertw(-0.5 / math.sqrt(math.e), -1).real - 0.5
    bracketed = brentq(lambda x: 2 * x + 1 - math.exp(x), 1.0, 2.0, xtol=1e-15, rtol=1e-15)
    return closed, bracketed


def strobe_optimum():
    # SNR of eq. 5 at a fixed rise time of 1, with tau2 taken from eq. 10 by
    # bracketing, so eq. 11 is not used
    def aperture(tau1):
        return brentq(lambda tau2: rise_time(tau1, tau2) - 1.0, 1e-6 * tau1, 60 * tau1,
                      xtol=1e-15, rtol=1e-15)

    def loss(tau1):
        return -math.sqrt(tau1) * (1 - math.exp(-aperture(tau1) / tau1))

    best = minimize_scalar(loss, bounds=(1 / math.log(9) * 1.0001, 5.0), method="bounded",
                           options={"xatol": 1e-12})
    if not best.success:
        raise CheckError(f"strobe_optimum: minimize_scalar did not converge: {best.message}")
    return aperture(best.x) / best.x


def aperture():
    return brentq(lambda tau2: rise_time(TAU1, tau2) - RISE, 1e-3 * TAU1, 60 * TAU1,
                  xtol=1e-24, rtol=1e-15)


def agree(name, tcl, second, tolerance=TOLERANCE):
    """None when the Tcl value lies within the relative tolerance of the second solve, else the reason."""
    if abs(tcl - second) <= tolerance * abs(second):
        return None
    return f"{name}: Tcl {tcl:.10g} against {second:.10g}, {abs(tcl / second - 1):.2e} apart"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=str(ROOT), help="folder that holds lamhold/")
    arguments = parser.parse_args()

    try:
        tcl = tcl_values(arguments.root)
        closed, bracketed = strobe_root()
        seconds = [
            ("strobe_root", "Lambert W", closed),
            ("strobe_root", "brentq", bracketed),
            ("strobe_optimum", "minimize_scalar", strobe_optimum()),
            ("aperture", "brentq on eq. 10", aperture()),
        ]
    except CheckError as error:
        print(f"solves: {error}", file=sys.stderr)
        return 1

    failed = 0
    for name, method, second in seconds:
        reason = agree(name, tcl[name], second)
        print(f"{name:15s} Tcl {tcl[name]:.12g}  {method} {second:.12g}  {'ok' if reason is None else 'FAIL'}")
        if reason is not None:
            print(f"solves: {reason}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
