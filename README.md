# Lamhold

Lamhold is a Tcl sizing tool for ADC front ends on SKY130. Its first block is `sha`, a CMOS quasi-differential series-capacitor sample-and-hold in `g5v0d10v5` devices at 3.3 V, after the bipolar circuit of "Design of a 100-MHz 10-mW 3-V Sample-and-Hold Amplifier in Digital Bipolar Technology" (Sections III and IV). Each channel has an input source follower that drives node M, a pfet switch S1 that pulls M to V_B1 in hold, a MIM hold capacitor from M to N, a clamp S2 that holds N at V_B2 during acquisition, and an output source follower. The two channels share the bias and a non-overlapping phase generator driven from CLK.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 3.3 V (3.0 V to 3.6 V) |
| VSS | supply | ground and substrate |
| INP, INN | input | 2 Vpp differential full scale about the common mode that the sizer chooses (`levels.vcm_v` of `build/sha/sizes.tcl`) |
| OUTP, OUTN | output | held outputs, 0.5 pF load each |
| CLK | input | 3.3 V clock, acquisition while high |
| IBIAS | input | 50 uA reference current into the block |

`bin/lamhold size specs/sha.spec` sizes the block from its specification and writes `build/sha/sizes.tcl`, which both the netlist writer and the Magic layout read. It sizes the nfet and the pfet channel and keeps the one with the larger least margin over the level conditions, as `doc/sizing.md` reports. The sizer also writes the xschem schematics and symbols of `sha` and its cells into `xschem/`, which are committed. The supply, settling, feedthrough, pedestal, thd, sndr and rc_sampler benches are xschem testbenches (`benches/*.sch`) that `make` netlists into `build/benches/`, the decks that `signoff/sha.toml` names. The settling, feedthrough and thd benches write their waveforms for a Tcl post script (`benches/settling.tcl`, `benches/feedthrough.tcl`, `benches/thd.tcl`). The held-gain bench (`benches/hold.sp`), the level benches, the clocked runs (`benches/swing.sp`, `benches/recovery.sp`), the split of the settling time into its parts (`benches/split.sp`, read by `bin/lamhold split`) and the DC transfers of the followers (`benches/followers_acq.sp`, `benches/followers_hold.sp`) and the level of V_B2 for the rc_sampler bench (`benches/vb2.sp`) are still plain ngspice decks. `bin/lamhold noise` integrates .noise on the schematic at each corner, for the charge that S2 samples onto N and for the held output, and writes `build/noise/CORNER.spice` for the sndr bench. The sndr bench is the command bench `bin/lamhold sndr`, which puts the noise of that file into the deck's trnoise sources at the corner, runs the deck on the netlist that it is given and reads the held samples of its wave. The noise row of `signoff/sha.toml`, sqrt(kT/C_N) with C_N measured at N of the extraction, is the command bench `bin/lamhold noise_row`. The rc_sampler bench (`benches/rc_sampler.sch`) is the bare RC sampler, S2's nfet half into C_H at V_B2, stepped in equivalent time. The command bench `bin/lamhold rc_sampler` holds it to the two time constants of "Fundamental Design Consideration of Sampling Circuit" through six rows of the project's own in `signoff/sha.toml`.

## Set-up

The flow needs tclsh 8.6 with tcllib, ngspice, Magic, netgen, KLayout, xschem and the sky130A kit under `$PDK_ROOT`. The tests also need python3 with its `venv` module (Debian's `python3-venv`). `make venv` puts NumPy 2.4.6 and SciPy 1.17.1 into `build/venv`, which only `tests/independent` uses, because a distribution's own python3 refuses `pip install` outside a virtual environment. The flow also needs `signoff`, the project's sign-off command, which is a required tool. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything failing is listed in `signoff/pending`.

On a fresh machine, from the repository root:

    make          # specification, sizes, netlist and layout
    make test     # tcltests, tests/independent, then signoff run signoff/sha.toml

To open the schematic or the testbench, from the repository root (the local `xschemrc` adds the kit's libraries and `xschem/`):

    mkdir -p ~/.xschem
    xschem xschem/sha.sch          # descend into XP, XBIAS or XPH with e
    xschem benches/settling.sch
    make benches && tclsh bin/lamhold run build/benches/supply.spice tt
    tclsh benches/settling.tcl build/run/settling.tt     # after a run of the settling deck

Each testbench but rc_sampler, which holds no block, netlists `sha` as an instance alone, so that `signoff` can put the extracted netlist in its place. Its input common mode, full-scale amplitude and IBIAS come from `build/sha/sizes.tcl` through `lamhold_levels` in `xschemrc`, so a bench opened before `make` has no levels. `bin/lamhold run DECK [CORNER] [NETLIST]` adds the kit's models for the corner and the schematic netlist (`build/netlist/sha.spice` unless given), runs the deck in `build/run/` and prints its figures.

## Files

| Path | Contents |
|---|---|
| specs/sha.spec | the specification: conditions, corners and every row of `signoff/sha.limits.toml` with its unit (`bin/lamhold spec --json`) |
| lamhold/, bin/lamhold | the tool (`bin/lamhold size`, `netlist`, `levels`, `fit`, `hd3_model`, `noise`, `noise_row`, `sndr`, `rc_sampler`, `spec`, `predict`, `run`, `split` and `agree`) and its design equations (`lamhold/equations.tcl`) |
| layout/ | the floorplan (`layout/floorplan.tcl`), Magic Tcl that places the kit's generated devices on it and routes them, the extraction (`make extract`), and `layout/render.py`, which draws `doc/sha-layout.png` with KLayout (`make picture`) |
| xschem/ | schematics and symbols of `sha` and its cells, written by `bin/lamhold size` |
| benches/ | the testbenches in xschem with their post scripts, and the other ngspice decks |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tcltests, their inputs in tests/cases and planted faults in tests/faults |
| tests/independent | the design equations solved a second way with SciPy, the held-sample spectra of the thd and sndr benches by numpy.fft, and the specification checked against the lock |
| tests/misses | cases that fail today, each with its row in `signoff/pending`; they run and print, and are counted as skipped |
| doc/ | design notes, the sizing and level reports, the picture of the layout and the design review |

`make` writes `build/sha/sizes.tcl`, `build/netlist/sha.spice`, `build/noise/CORNER.spice`, `build/mag/sha.mag` and `build/gds/sha.gds`, and copies the sizing report to `doc/sizing.md`. `make size-time` prints the wall time and the ngspice runs of one sizing from scratch. `make extract` writes `build/pex/sha.spice`, which the tests read beside the schematic. Nothing under `build/` is committed.
