# Design notes for sha

`sha` is the nfet channel of the plan, sized by `bin/lamhold size` from `specs/sha.spec`. Each channel has an input follower B_in (XBIN) that drives node M during acquisition, a sink (XSINK) that reaches M through a switch (XSW) while PHB is high and is steered to V_X through XST while PHBB is high, a pfet S1 (XS1) that pulls M to V_B1 in hold, the hold capacitor C_H (XCH, a MIM with its bottom plate on M), the clamp S2 that holds N at V_B2 during acquisition, and an output follower B_out (XBOUT) with its sink (XOSINK). S2 is a transmission gate, an nfet XS2 on PHA beside a pfet XS2P on PHAB. The bias cell makes V_B1, V_B2 and V_X and the three gate lines of the sinks, and the phase cell makes PHA, PHAB, PHB and PHBB from CLK.

The sections on levels, bias lines, phases and hand sizing describe the hand-set starting point, which is kept in `tests/cases/sha.sizes.tcl` for the hand cases of the tests. The section on sizing gives the rules that replace it.

## Levels

The input common mode is 2.0 V, so each input swings from 1.5 V to 2.5 V at full scale. The bottom of that range is set by the sink of B_in, which must stay in saturation at the lowest V_M when cold at ss, and the top by S1, which must cut B_in off in hold.

V_B1 comes from an nfet follower (XB1) with its gate on VDD, so it sits one V_GS under the supply (2.07 V at tt, 1.81 V at ss_hot, 2.36 V at ff_cold in hold, `levels.sp` at commit bf45642, as are the other levels of this section). It sources the hold step charge of both channels, which is common mode, and a 1.25 pF MIM (XDCB1) holds it between steps. The sinks of B_in draw from V_X in hold and never from V_B1, so the buffer carries its own 100 uA and the step charge.

V_X comes from a second nfet follower (XVX) with its gate on V_B1. It carries the 600 uA of both B_in sinks in hold and sits one V_GS under V_B1, inside the range of V_M, so a sink drain moves only part of the way across that range when it is handed between M and V_X. In acquisition XVX carries almost nothing and V_X floats up.

V_B2 comes from a pfet follower (XB2) in its own n-well, body on source, whose gate is a tap of a poly ladder (XRTOP, XRBOT) at about a sixth of VDD. It sinks the reset charge at the start of each acquisition and sits at 1.67 V at tt. N rises in hold by C_H/(C_H + C_N) times the step V_B1 - V_M, to 2.30 V to 3.07 V at tt, so B_out runs from 0.61 V in acquisition up to 1.80 V.

Our first S2 was the nfet alone. At ss, -40 C and 3.0 V its gate drive of 3.0 V left it 54 mV below threshold at V_B2 = 1.77 V (about 36 kOhm on, against a 10 ns acquisition; `levels.sp` at ss_cold_3v0 on the sizes of commit b8175be, reported in the level report of commit b93e650), so the pfet half was added, which the plan allows. The same run put the sink pair at 0.551 % at ff_cold, so the mirror finger went from 20/2 um to 25/2.5 um. The pfet's drain is an n-well junction on VDD, so N must stay under VDD in hold. That margin is smallest at ss_cold_3v0, with N at 2.93 V against 3.0 V.

## Bias lines

Every sink is a 25/2.5 um finger mirrored from IBIAS, but the fingers sit on three gate lines.

| Line | Reference | Gates | Current |
|---|---|---|---|
| IBIAS | XREF, 2 fingers, diode | XB1SINK, XPDN | 50 uA in XREF |
| NOUT | XOREF, 4 fingers, diode, fed 100 uA by XOSRC from the pfet mirror of V_B2 | XOSINK of both channels | 400 uA per channel |
| NSW | XSWREF, 4 fingers, diode, fed 100 uA by XSWSRC from the pfet mirror of V_B2 | XSINK of both channels | 300 uA per channel |

In the first hand-sized block all sinks shared IBIAS, and the B_in sinks were switched at their drains. Each hold edge took them into triode, and the charge their gates gave back pulled the line down 32 to 48 mV, recovering over about 27 ns. V_B1 and the B_out currents followed the line, so the held output still moved by half a millivolt late in the hold (review HB1 in `doc/design_review.rst`).

The B_in sinks now run all the time on NSW. XST on PHBB closes before XSW on PHB opens, so at the hold edge the sink current is handed to V_X without the drain ever collapsing, and in acquisition it is handed back. The drain moves between V_M and V_X in saturation, so NSW sees only the overlap charge of that move (7 to 15 mV) and nothing else in the block hangs on NSW.

The B_out sinks cannot be steered, and their drains are the outputs, whose common mode rises by about 0.6 V at every hold edge. The overlap charge of that move kicks NOUT at every hold edge and back at every acquisition edge. XNC, a 5.7 x 5.7 um MIM from PHB to NOUT, takes most of that charge back, because PHB falls by VDD at the same edge at which OUT rises. NOUT has a diode of its own, XOREF, fed from the pfet mirror by XOSRC like NSW, so nothing else hangs on it and what is left of the kick dies within a few nanoseconds.

Until commit 83c0a89 NOUT was fed from IBIAS through XROUT, an xhigh poly resistor of about 147 kOhm, so that the line would not move within a hold. With the roughly 4 pF of the sinks' gates that gave a time constant near 0.6 us. The kicks that XNC leaves then shift the line's average after start-up, and it drifts for microseconds, so a held-sample record read after a short warm-up is not stationary (review RV5). At ss_hot the line was still 14.7 mV from where it started after 60 periods. A warm-up long enough for that costs about 450 s a run on the extraction (review RV8). With XOREF every line settles within two periods at all three corners, and the held output still moves less than 0.04 mV from 10 to 40 ns of a hold.

`benches/recovery.sp` clocks the block from its operating point for 60 periods with the inputs held at full scale and reads each line 0.5 ns before the end of every hold. `tests/tail.test` finds the first period from which a line stays within 0.1 mV of its value in the last hold, and holds every line to 10 periods, half the warm-up of the thd bench. A stand-in with known recoveries (`tests/cases/recovery_stub.sp`) must give its hand values.

| Corner | NOUT with XROUT | NOUT with XOREF | NSW with XOREF | IBIAS with XROUT | IBIAS with XOREF |
|---|---|---|---|---|---|
| tt | still drifting after 60 periods, 8.40 mV moved | 1 period, 0.38 mV | 1 period | 11 periods | 0 |
| ss_hot | still drifting, 14.71 mV moved | 2 periods, 1.87 mV | 2 periods | 25 periods | 0 |
| ff_cold | settled from period 50, 0.61 mV moved | 0, 0.02 mV | 1 period | 0 | 0 |

The XROUT column is `benches/recovery.sp` on the netlist of commit 83c0a89 and the XOREF columns are `tests/tail.test` case 6 on the sizes of this change, both on the schematic. "Moved" is the line's value in the last hold less its value in the first.

The tail bench (`benches/tail.sp`) holds -FS for four periods, acquires +FS at 80 ns and holds from 90 ns to 130 ns, at reltol 1e-5 and a 10 ps step. `tests/tail.test` judges it at tt, ss_hot and ff_cold. The band at 5 ns is 0.1 % of the full-scale output step of the run. The same test runs the bench on a stand-in for `sha` with a known exponential tail (`tests/cases/tail_stub.sp`), whose figures must come within 1 % of their hand values.

| Corner | Line excursion at the hold edge | Output at 5 ns, from its 40 ns value | Band | Output movement, 10 to 40 ns | V_B1 movement, 10 to 40 ns |
|---|---|---|---|---|---|
| tt, before | 39.9 mV (IBIAS) | 0.470 mV | 1.321 mV | 0.505 mV | 7.71 mV |
| tt, after | 4.71 mV (IBIAS), 43.4 mV (NOUT), 6.99 mV (NSW) | 0.100 mV | 1.319 mV | 0.002 mV | 0.244 mV |
| ss_hot, before | 48.0 mV (IBIAS) | 0.121 mV | 1.281 mV | 0.588 mV | 6.30 mV |
| ss_hot, after | 3.34 mV (IBIAS), 44.9 mV (NOUT), 14.9 mV (NSW) | 0.370 mV | 1.279 mV | 0.019 mV | 1.646 mV |
| ff_cold, before | 32.4 mV (IBIAS) | 0.656 mV | 1.352 mV | 0.526 mV | 6.67 mV |
| ff_cold, after | 6.66 mV (IBIAS), 38.8 mV (NOUT), 10.1 mV (NSW) | 0.043 mV | 1.350 mV | 0.022 mV | 0.050 mV |
| tt, NOUT diode | 6.03 mV (IBIAS), 52.7 mV (NOUT), 9.95 mV (NSW) | 0.163 mV | 1.382 mV | 0.010 mV | 0.782 mV |
| ss_hot, NOUT diode | 4.36 mV (IBIAS), 52.7 mV (NOUT), 19.6 mV (NSW) | 0.624 mV | 1.332 mV | 0.032 mV | 4.25 mV |
| ff_cold, NOUT diode | 8.51 mV (IBIAS), 47.5 mV (NOUT), 12.6 mV (NSW) | 0.160 mV | 1.423 mV | 0.040 mV | 0.138 mV |

The "after" rows are `tail.sp` on the schematic of commit bf45642. The "before" rows are the same bench, without the NOUT and NSW probes, on the schematic of commit 32b7f29, which carries the circuit of commit c2603ac. The "NOUT diode" rows are `tests/tail.test` case 2 on the sizes of this change, whose bench now drives the sizer's common mode of 1.95 V where the earlier rows drove 2.0 V. The NOUT excursion is the largest distance from its level before the edge and includes the spike while PHB and OUT move at slightly different times. The 5 ns figure at ss_hot is V_B1 settling after it has sourced the step charge.

## Phases and the sampling instant

PHAB is CLK inverted (XAB, 10/20 um) and PHA is PHAB inverted (XA, 10/20 um), so PHA follows CLK on both edges. NB is PHA inverted (XNB, 8/16 um), and PHB is NB inverted by the driver XB3 (40/80 um), so PHB follows PHA two stages later on both edges. PHBB is PHA inverted by XB2 (10/20 um), beside NB, so at the hold edge XST on PHBB takes the sink current one stage before XSW on PHB lets it go, as in the bias-lines section. A first form of this change took PHBB from PHB instead, which would have let the sink drain collapse for a stage at every hold edge, the fault of review HB1; it was changed before any of the runs below.

Until this change CK was CLK through two inverters of 2/4 um, CKD was CK through two more at L = 1 um, and PHB was the OR of PHA and CKD, a NOR and three inverters of which the last drove S1 with 20/40 um. At ss_hot PHB crossed mid-rail 1.97 ns after the CLK edge on the schematic and 3.10 ns on the extraction; it now crosses at 0.68 and 0.95 ns (section Settling split). The extra stages bought non-overlap that the order of the edges does not need, because PHB can only fall after PHA has.

At the hold edge PHAB rises first and the pfet half of S2 opens, then PHA falls and the nfet half opens, so the falling edge of PHA is the sampling instant. S1 closes two stages after PHA has fallen. At the acquisition edge PHA rises and S2 clamps N before PHB rises and releases M. The order matters at that edge, because S1's overlap kicks M up by a few hundred millivolts as it opens, and in the first block, where S1 opened first, that kick lifted the still floating N up to 212 mV above VDD (review HB3; `swing.sp` at ss_cold_3v0 on the schematic of commit 32b7f29). A trial of this change with a cross-coupled generator, in which S1 opened before S2 closed so that V_B2 would not be kicked, lifted N to 3.43 V at ss_cold_3v0 (VDD 3.0 V) and 3.76 V at tt (`swing.sp` on its schematic), so it was dropped.

The times below run from the falling CLK edge at 50 ns of `benches/swing.sp` to where each gate passes the level at which its device turns off (S2) or on (S1), taken from the operating point at the switch's source level (`doc/levels.md`, schematic of commit 6de7e84). Before it, with CKD, S1 closed 1402, 1994 and 1055 ps after the edge at tt, ss_hot and ff_cold (schematic, commit bf45642). `tests/levels.test` compares the two S2 times at tt with the times at which each half's conductance falls to 1 % of its acquisition value (`tests/cases/s2_open.sp`), and they agree within 12 ps.

| Corner | S2 pfet half opens | S2 nfet half opens (sample) | nfet after pfet | S1 closes |
|---|---|---|---|---|
| tt | 40 ps | 151 ps | 111 ps | 571 ps |
| ss_hot | 54 ps | 197 ps | 143 ps | 786 ps |
| ff_cold | 28 ps | 127 ps | 99 ps | 441 ps |
| ss_cold_3v0 | 47 ps | 124 ps | 77 ps | 622 ps |
| ff_cold_3v0 | 39 ps | 127 ps | 88 ps | 538 ps |
| ff_hot_3v0 | 46 ps | 193 ps | 147 ps | 677 ps |

In the first block the nfet half opened first and the pfet half 66 to 172 ps later (the same bench on the schematic of commit 32b7f29), so PHAB had been setting the sampling instant.

The new order costs some acquisition accuracy. M now slews with N already clamped, so it drives all of C_H from the start, and it is released two gate delays later than before. Every acquisition starts from V_B1, so what is left is mostly a gain error that grows with the step. We compare the output step of the tail bench with two holds of a settled DC input (`benches/hold.sp` at +FS and -FS).

| Corner | Step short of the settled holds, before | After |
|---|---|---|
| tt | 0.18 mV of 1321.0 mV | 0.28 mV of 1319.8 mV |
| ss_hot | 0.16 mV of 1280.7 mV | 0.78 mV of 1279.4 mV |

"Before" is the schematic of commit 32b7f29 and "after" that of commit bf45642. `tests/tail.test` holds the step at tt within 0.5 % of the settled holds. A trial that drove PHBB straight from a larger NOR, two stages earlier, won back only a small part of the loss, so most of it comes from the slew into C_H and not from the later release.

## Hand sizing

Currents follow from IBIAS = 50 uA and the finger count of each mirror over its reference, all with the same 25/2.5 um finger.

| Device | W/L (um), fingers | Current | Why |
|---|---|---|---|
| XBIN | 120/0.5, 8 | 300 uA in acquisition | W*L = 60 um2 for the pedestal budget (condition 5) |
| XSINK | 300/2.5, 12 | 300 uA, all the time | slews M at the start of acquisition; L = 2.5 um keeps the sink pair under 0.5 % |
| XSW | 40/0.5, 4 | | hands the sink to M while PHB is high |
| XST | 40/0.5, 4 | | hands the sink to V_X while PHBB is high |
| XS1 | 100/0.5, 10 | | about 150 Ohm at tt for feedthrough (review BU2) |
| XCH | 15.6 x 15.6 MIM | | 0.50 pF |
| XS2, XS2P | 10/0.5, 2 each | | clamp of N |
| XBOUT | 60/0.5, 6 | 400 uA | drives 0.5 pF |
| XOSINK | 400/2.5, 16 | 400 uA | |
| XB1, XB1SINK | 40/0.5, 4 and 100/2.5, 4 | 100 uA | V_B1 |
| XVX | 120/0.5, 8 | 600 uA in hold | V_X |
| XPDN, XPREF, XB2SRC, XB2 | 50/2.5, 2; 20/1, 2; 40/1, 4; 40/0.5, 4 | 50 and 100 uA | V_B2 |
| XSWSRC, XSWREF | 40/1, 4; 100/2.5, 4 | 100 uA | NSW |
| XOSRC, XOREF | 40/1, 4; 100/2.5, 4 | 100 uA | NOUT |
| XNC | 5.7 x 5.7 MIM | | cancels the kick of OUT on NOUT |

## Conditions 1 to 6

`bin/lamhold levels` runs `benches/levels.sp` and `benches/swing.sp` on the schematic and writes `doc/levels.md`, which gives every margin with its run. Conditions 1, 3 and 4 are judged at ss and ff at -40 C and 125 C, at 3.0 V, condition 5 at tt, ss_hot and ff_cold, and conditions 2 and 6 at all six, so that condition 2 meets V_B1 at its lowest whichever corner that is (review LM2). Every check is met with the sizes above.

Condition 6 is our own. The plan's conditions judge settled levels, but at each edge N, M and OUT pass through levels that the operating points never show. `benches/swing.sp` clocks the block at 50 MS/s with the input swapped between +FS and -FS at every acquisition edge and keeps the extremes of each node over both channels. The drain junctions at N and M may be forward biased by 200 mV at most. At that bias the drain of S2's pfet half (2.9 um2, 21.16 um) conducts 2.7 nA at ff, 125 C and 3.0 V in the kit's diode model (`tests/cases/junction.sp` at ff_hot_3v0, run by `tests/levels.test`), which would take 51 uV from the 0.53 pF at N over a whole 10 ns hold. OUT must keep both devices of B_out in saturation, and the nfet half of S2 must open after the pfet half, and S1 must close after both. The first hand-sized block missed 6a at ss_cold_3v0 (N at 3.212 V against 3.2 V) and 6g at every corner (the same bench on the schematic of commit 32b7f29).

The least margins, all from `levels.sp` and `swing.sp` at commit bf45642, are:

| Check | Least margin | Corner |
|---|---|---|
| 1b B_in sink in saturation | 259 mV | ss_cold_3v0 |
| 2a V_B1 - V_M,max against B_in's hold threshold | 434 mV | ss_hot |
| 2b B_in current into M in hold | 787 nA under its limit | ss_hot |
| 3b B_out sink in saturation | 281 mV | ss_hot |
| 3e N below VDD | 74 mV | ss_cold_3v0 |
| 4a S1 overdrive | 69 mV over 200 mV | ss_cold_3v0 |
| 4b S2 overdrive, better half | 143 mV over 200 mV | ff_cold_3v0 |
| 5a B_in W*L | 0 (exactly 60 um2) | all |
| 5b sink pair sigma(dI/I) | 0.429 % against 0.5 % | ff_cold |
| 5c predicted 3 sigma pedestal | 3.65 mV against 5 mV | ff_cold |
| 6a highest N, VDD + 200 mV | 199 mV | ss_cold_3v0 |
| 6e lowest OUT against the B_out sink's vdsat | 145 mV | ss_hot |
| 6g nfet half of S2 after the pfet half | 72 ps | ss_cold_3v0 |
| 6h S1 after S2 | 742 ps | ff_cold |

The transient extremes of N and OUT against their limits are:

| Corner | N, lowest and highest | Limits of N | OUT, lowest and highest | Limits of OUT |
|---|---|---|---|---|
| tt | 1.522 to 3.114 V | -0.2 to 3.5 V | 0.495 to 1.818 V | 0.179 to 3.16 V |
| ss_hot | 1.366 to 2.767 V | -0.2 to 3.2 V | 0.374 to 1.498 V | 0.229 to 2.82 V |
| ff_cold | 1.577 to 3.422 V | -0.2 to 3.8 V | 0.556 to 2.121 V | 0.144 to 3.50 V |
| ss_cold_3v0 | 1.522 to 3.001 V | -0.2 to 3.2 V | 0.396 to 1.612 V | 0.145 to 2.90 V |
| ff_cold_3v0 | 1.513 to 2.882 V | -0.2 to 3.2 V | 0.489 to 1.634 V | 0.144 to 2.90 V |
| ff_hot_3v0 | 1.293 to 2.643 V | -0.2 to 3.2 V | 0.416 to 1.510 V | 0.227 to 2.82 V |

`tests/levels.test` compares the highest N of the clocked run at tt with the highest settled hold level of `levels.sp` and finds it 48 mV above (3.114 V against 3.066 V), inside its 60 mV band.

The pedestal prediction is not yet measured, since the pedestal bench is not built. Condition 2 and the feedthrough row are judged together only once the feedthrough bench exists.

## Supply current

The supply bench (`benches/supply.sp` then, `benches/supply.sch` now) draws IBIAS from the same VDD source and prints idd_ma = -1000*avg(i(VDD)) at 50 MS/s with a full-scale 24 MHz input. It averages from 400 ns to 900 ns, after the 20 periods of warm-up of the thd bench and over one common period of the clock and the tone, and prints the old window from 40 ns to 240 ns beside it as idd_early_ma. On the extraction the two differ by less than 1 uA (2.641, 2.581 and 2.714 mA late at tt, ss_hot and ff_cold, `signoff run` at commit 91b69cd), so nothing in the supply drifts after start-up (review RV5). CLK starts high, so the operating point is an acquisition with N held at V_B2 and not a hold with N floating. The hand sum (`lamhold/supply.tcl`) adds the mirrored currents, the ladder, and C*V*f of every node the phase generator drives. Gate and junction capacitances come from the kit's tt parameters.

| Corner | Hand sum | Schematic | Extracted (signoff) |
|---|---|---|---|
| tt, before | 1.626 mA | 1.665 mA | 1.779 mA |
| tt, after | 2.018 mA | 2.014 mA | 2.131 mA |
| ss_hot, before | 1.608 mA | 1.649 mA | 1.764 mA |
| ss_hot, after | 1.998 mA | 1.959 mA | 2.056 mA |
| ff_cold, before | 1.643 mA | 1.684 mA | 1.807 mA |
| ff_cold, after | 2.038 mA | 2.103 mA | 2.244 mA |

"After" is commit bf45642, with `supply.sp` through `lamhold::spice` on the schematic and `signoff run signoff/sha.toml` on the extracted netlist. "Before" is the same bench on commit 32b7f29, and its hand sum is that of commit bcfaf8f, which counted the B_in sinks for 55 % of the period. The hand sum is evaluated at each corner's VDD with tt parameters. The steered sinks now draw their 600 uA all the time, and NSW's reference adds 100 uA, so the block takes about 0.35 mA more than before, well inside the 3 mA row.

At tt the hand sum is now 0.2 % over the schematic. The old sum leaned on the B_in sinks drawing about 10 % more than mirrored, from their kick on IBIAS, and that kick is gone. The sum still leaves out the charge V_B1 sources at every hold step and the mirrors' output conductance, which both raise the bench, and its switching term is an upper estimate (drawn lengths, zero-bias junctions), so some cancelling remains. The extracted netlist adds about 0.12 mA, mostly wiring capacitance on the phase lines. With parasitics = "rc" the extracted figure at tt was 1.806 mA before S2 became a transmission gate, against 1.780 mA with "c" on the same layout, so the sign-off keeps the faster "c".

## Held gain

`tests/function.test` holds the block in acquisition from its operating point, holds once, and reads the held differential output 20 ns after the hold edge (`benches/hold.sp`). The hand prediction (`lamhold/gain.tcl`) is the product of the two follower gains, 1/(1 + eta + load) with eta from the kit's body-effect parameters, and C_H/(C_H + C_N) with C_N a sum of the S2 and B_out capacitances at N.

| Factor | Hand |
|---|---|
| A_in | 0.838 |
| A_out | 0.850 |
| C_H/(C_H + C_N) | 0.929 (C_H 496 fF) |
| held gain | -0.661 |

The run gives -0.6599 at +FS and +0.6599 at -FS (`hold.sp`, tt, schematic, commit bf45642), 0.2 % from the prediction. The held output is inverted, as the series capacitor makes it.

## Design equations

Every prediction of the tool comes from `lamhold/equations.tcl`. Each function takes and returns SI units (ohm, S, F, Hz, rad/s, V, K, s) except the gain error and HD3, which take two capacitances in any one unit. A value outside an equation's range is an error that names the argument, so a prediction is never made from a formula that does not apply.

| Function | Equation | Source |
|---|---|---|
| gain_error | C_PY/(C_H + C_PY) | bipolar paper, Appendix, eq. 4 |
| feedthrough | (R_M + 1/gm) C_j w, refused above 0.1 | bipolar paper, Section V-A, eq. 1 |
| feedthrough_node | R_M \|g_sub + jwC_j\|, a node held through R_M from a conducting input device | eq. 1 without the shunt's 1/gm |
| hd3 | -(alpha2/12)(C0/C_H) A^2, refused for C0 >= C_H | bipolar paper, Appendix, eqs. 6 and 7 |
| hd3_divided | -(alpha2/12) C0 C_H^2/(C_H + C0)^3 A^2, eq. 5 with C_H + C0 kept | bipolar paper, Appendix, eq. 5 |
| kt_noise, kt_noise_differential | sqrt(kT/C) and sqrt(2kT/C) | time-constant paper, Section 2.2 |
| settling_ratio, settles | tau2/tau1 > (N + 1) ln 2 | time-constant paper, Section 3.1 |
| bandwidth, bandwidth_hz | ln 9/t_r rad/s and ln 9/(2 pi t_r) Hz | time-constant paper, Section V, eq. 9 |
| rise_time, aperture | t_r from tau1 and tau2, and tau2 from tau1 and t_r | time-constant paper, Section V, eqs. 10 and 11 |
| strobe_root | non-zero root of 2x + 1 = e^x, 1.2564 | time-constant paper, Section IV, eq. 8 |
| strobe_optimum | tau2/tau1 of the greatest SNR at a fixed bandwidth, 1.5008 | time-constant paper, Section V, eqs. 10 to 13 |
| acquisition | slew of the step by the sink current, then settling to 0.1 % of full scale | review OR3 and BU5 |

A few readings need care. HD3 carries a sign. Eq. 6 gives -2A cos wt plus (2/3) alpha2 (C0/C_H) A^3 cos^3 wt, so for a positive alpha2 the third harmonic is in antiphase with the fundamental, and `hd3` returns the harmonic over the fundamental, negative for a positive alpha2. A is the peak on one side, 0.5 V at our 2 Vpp differential full scale, and alpha2 is taken about the hold operating point. The review's figures (c0 = 36.7 fF, alpha2 = +0.029 /V^2, C_H = 0.5 pF) give -87.06 dB. Eq. 7 assumes C0 much smaller than C_H. Carrying C_H + C0 through eq. 5 instead scales the term by (C_H/(C_H + C0))^3, which is -1.8 dB at those figures, so a third of the hd3_model row's 3 dB may go to this alone.

The paper's 2.20 in eq. 9 is ln 9 rounded, the 10 to 90 % rise of a first-order step being tau ln 9. The bandwidth is angular, so 1 ns of rise is 2.197 Grad/s or 350 MHz. The converted text of eq. 11 shows the exponent as -t_r/tau1, which takes a logarithm of a number above one and gives a negative aperture. We read it as +t_r/tau1, and `aperture` refuses a rise time of tau1 ln 9 or more, which no aperture reaches. Eq. 12 as converted puts the held signal under the square root. In that form the SNR falls steadily with t_r/tau1, so its only optimum is tau2/tau1 = 0, whereas eq. 5 (SNR proportional to sqrt(tau1) times the held signal) gives the paper's 1.50. `strobe_optimum` maximises eq. 5 at a fixed rise time by Newton iteration on the derivative of its logarithm.

Both Newton iterations run at most 50 steps and stop when a step falls below 1e-14 of the root. A start that does not converge, leaves the range of the equation or lands on the wrong root (zero for eq. 8, a minimum for eq. 13) is an error. `tests/independent/solves.py` solves the same figures with SciPy, eq. 8 by Lambert's W (lower branch) and by brentq, eq. 13 by minimize_scalar on eq. 5 with tau2 taken from eq. 10 by brentq, and one point of eq. 11 by brentq on eq. 10. All agree with the Tcl values within 1e-6:

| Figure | Tcl | SciPy |
|---|---|---|
| root of 2x + 1 = e^x | 1.25643120863 | 1.25643120863 (Lambert W and brentq) |
| constant-bandwidth optimum | 1.50078986332 | 1.50078983844 |
| aperture at tau1 = 1 ns, t_r = 1.12 ns | 1.49940619485 ns | 1.49940619485 ns |

The acquisition time follows the classic slew-then-settle model. The sink discharges C_H and the M-node capacitance at I_sink until the follower takes over, about I_sink/gm from the final value, and the rest settles with C/gm to 0.1 % of the full-scale step. For 1.2 V into 0.8 pF at 300 uA and 3 mS that is 2.93 ns of slew and 1.23 ns of settling. `tests/equations.test` holds a hand case of every function, a case on each side of every limit that an equation sets (|H| of 0.1, C0 = C_H, the settling ratio, tau1 ln 9, the 0.1 % band), and a missing, negative or garbled argument for each function.

### Second simulations

The two equations that describe a circuit without a bench of their own are checked against ngspice on S2's pfet half (10/0.5 um, 2 fingers, fully on at 2.0 V) into the 15.6 x 15.6 um MIM hold capacitor, `tests/cases/rc_pfet.sp`. The deck measures the capacitance and resistance at the node from its admittance at 1 MHz, integrates .noise at the node from 1 kHz to 10 THz, finds the 3 dB frequency of the .ac, and times the 10 to 90 % rise of a 1 mV step. `tests/proof.test` runs it at tt.

| Check | Band | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| .noise over kt_noise(C_node) | within 10 % | 0.920 (83.28 against 90.54 uV) | 0.922 | 0.918 |
| 2 pi f_3dB over bandwidth(t_r) | within 1 % | 1.0022 | 1.0021 | 1.0023 |
| 2 pi f_3dB R C | within 1 % | 1.00002 | 1.00002 | 1.00002 |

C is 505.5 fF at tt (496.1 fF of MIM and the switch's own junction) and R is 1711 ohm. The runs are `tests/proof.test` at tt and the same deck through `lamhold::spice::run` at ss_hot and ff_cold, at commit 96ece1c.

The kT/C band is the 10 % that the plan's noise bench uses before it sizes a trnoise source. The pfet reads 8 % low in amplitude (0.85 in power) at all three corners. The same deck with a 1711 ohm resistor in place of the switch reads kT/C within 0.5 % (`tests/proof.test` case proof-4), so the shortfall is the switch's noise model and not the integration. The kit's g5v0d10v5 cards use tnoimod = 1. We keep a pfet for the check because the fully-on nfet reads low or nan in .noise. The noise runs meet the same shortfall where they integrate through the pfet half of S2 (section Noise).

The bandwidth band is 1 %, tight enough to catch 2 pi or the paper's rounding taken the wrong way. The step is 1 mV because the on-resistance moves with the size of the step, which would otherwise take part of the band.

### The RC sampler

`benches/rc_sampler.sch` holds the two time constants of "Fundamental Design Consideration of Sampling Circuit" (Sections III to V) to a circuit. It contains S2's nfet half at the size of the sized block (25/0.5 um, 5 fingers) and C_H (23.1 x 23.1 um MIM), both from the kit, behind a 50 ohm source. `bin/lamhold rc_sampler` puts in the sizes and the times, and under `signoff` it runs at every corner. The switch sits at V_B2, the level at which S2 clamps N in the block, and not at the sizer's common mode, which S2 never sees. `benches/vb2.sp` reads V_B2 from an operating point of the block in acquisition, on the extracted netlist under `signoff` and on the schematic netlist otherwise. That is the only use the bench makes of the block.

The gate is a pulse of width tau2 with edges of 1 % of tau1. An ideal switch of the bench resets C to the level before the step and opens 0.05 tau1 before the window does (review RV17). The input steps by 5 mV, small enough that the on-resistance stays that of V_B2. Its period is the gate's plus tau1/25, so its edge moves by tau1/25 against the window each period. The held value, read 0.06 tau1 after the close, traces the equivalent-time step response. The earliest steps come while the reset is still on and give the plateau, and steps after the reading give the baseline. Each must be flat within 10 uV. S is the held step over that of a reference whose window is 25 tau1. This leaves out the held gain of the fully settled step, 1.016 at tt, which the signal-dependent charge of the switch adds and which is not part of the paper's model. tau1 is the 10 to 90 % rise over ln 9 of the same step with the switch held on. The same run's .ac gives the bandwidth of the held-on RC, and a second run with 1 kohm more of source resistance gives C from the change in tau1. Every figure is held to the equations of `lamhold/equations.tcl` by a row of the project's own in `signoff/sha.toml`, judged at every corner, and `tests/rc_sampler.test` holds the analysis to an ideal switch.

| Row | Figure | Band | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| rc_rise | t_r against eq. 10, worst of tau2/tau1 = 0.5 to 8.0 | 5 % | 2.05 % | 1.77 % | 2.40 % |
| rc_plateau | S against eq. 3, worst of the same | 2 points | 1.02 | 0.57 | 1.43 |
| rc_bandwidth | 0.35/t_r against the .ac's 3 dB frequency, worst of tau2/tau1 >= 5 | 5 % | 1.79 % | 1.51 % | 2.04 % |
| rc_settle_short | 1 - S at 0.95 x 11 ln 2, in 2^-11 (eq. 3: 1.464) | at least 1 | 1.127 | 1.041 | 1.236 |
| rc_settle_past | 1 - S at 1.05 x 11 ln 2, in 2^-11 (eq. 3: 0.683) | at most 1 | 0.507 | 0.454 | 0.524 |
| rc_strobe | S against eq. 11 at one t_r, worst of tau2/tau1 = 1 to 2 | 2 points | 0.24 | 0.37 | 0.33 |

The switch itself, from the same runs:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| V_B2, V | 1.566 | 1.448 | 1.641 |
| tau1, ns | 0.3129 | 0.6149 | 0.1775 |
| C, pF | 1.130 | 1.262 | 1.005 |
| R_on, ohm | 226.9 | 437.4 | 126.6 |
| .ac 3 dB frequency, MHz | 511.4 | 260.9 | 899.6 |
| 2 pi f_3dB tau1 | 1.0055 | 1.0081 | 1.0031 |
| t_r at tau2/tau1 = 1.5, ns | 0.3498 | 0.6883 | 0.1981 |
| 0.35/t_r at tau2/tau1 = 1.5, MHz | 999.6 | 508.1 | 1765.6 |
| held gain of the settled step | 1.0164 | 1.0139 | 1.0194 |

All figures are from `signoff run` at commit 74587a2 on a clean clone. The sweep, with t_r in ns against eq. 10 and S in points of the step against eq. 3:

| tau2/tau1 | t_r tt | t_r ss_hot | t_r ff_cold | S tt | S ss_hot | S ff_cold | eq. 3 |
|---|---|---|---|---|---|---|---|
| 0.500 | 0.1217 (-2.05 %) | 0.2398 (-1.77 %) | 0.0688 (-2.40 %) | 0.3833 (-1.02) | 0.3877 (-0.57) | 0.3792 (-1.43) | 0.3935 |
| 1.000 | 0.2409 (-0.81 %) | 0.4741 (-0.65 %) | 0.1363 (-1.02 %) | 0.6276 (-0.45) | 0.6322 (+0.00) | 0.6230 (-0.91) | 0.6321 |
| 1.500 | 0.3498 (-0.21 %) | 0.6883 (-0.08 %) | 0.1981 (-0.39 %) | 0.7766 (-0.02) | 0.7804 (+0.35) | 0.7726 (-0.43) | 0.7769 |
| 2.000 | 0.4437 (+0.18 %) | 0.8730 (+0.31 %) | 0.2512 (-0.01 %) | 0.8666 (+0.20) | 0.8694 (+0.48) | 0.8634 (-0.13) | 0.8647 |
| 3.000 | 0.5769 (+0.62 %) | 1.1351 (+0.74 %) | 0.3266 (+0.43 %) | 0.9528 (+0.26) | 0.9542 (+0.40) | 0.9510 (+0.08) | 0.9502 |
| 5.000 | 0.6718 (+0.37 %) | 1.3203 (+0.38 %) | 0.3810 (+0.36 %) | 0.9942 (+0.09) | 0.9945 (+0.12) | 0.9938 (+0.05) | 0.9933 |
| 7.243 | 0.6859 (+0.05 %) | 1.3478 (+0.05 %) | 0.3890 (+0.05 %) | 0.9994 (+0.02) | 0.9995 (+0.02) | 0.9994 (+0.01) | 0.9993 |
| 8.006 | 0.6867 (+0.01 %) | 1.3494 (+0.02 %) | 0.3894 (+0.01 %) | 0.9998 (+0.01) | 0.9998 (+0.01) | 0.9997 (+0.01) | 0.9997 |

The real switch differs from the model mostly at short windows. When the gate rises in 1 % of tau1, the overlap capacitance and the forming channel kick C up by 36 mV at tt, seven times the step, and the input side of the switch rises to 2.23 V for a moment behind its 50 ohm (the deck at tau2/tau1 = 8.0 at tt with v(c) and v(d) written in full, commit 74587a2). The kick decays with tau1 and is common to every held value, so it leaves the baseline. Its decay depends a little on the level, though, and with the step it ends a little lower than without. At tau2/tau1 = 8.0 its residue is 12.83 uV without the step and 11.59 uV with it, against 1.69 uV of the step's own residue. That is why the settling pair reads 0.66 to 0.84 of eq. 3. The window 5 % short of 11 ln 2 still leaves more than 2^-11 at every corner, and the one 5 % past leaves less. At ss_hot the short window's margin is 4 %. The charge that the switch leaves on C at the close also depends on the input, which shifts each trace down by about 0.005 of the settled step from its start, so t_r reads short and S reads low below tau2/tau1 = 1.

The step response at tau2/tau1 = 1.5 at tt, beside eq. 3 (`bin/lamhold rc_sampler tt` at commit 74587a2, V_B2 from the schematic netlist, `build/rc_sampler/tt/trace.txt`):

| t/tau1 | measured | eq. 3 |
|---|---|---|
| 0.02 | 0.0149 | 0.0198 |
| 0.18 | 0.1597 | 0.1647 |
| 0.34 | 0.2833 | 0.2882 |
| 0.50 | 0.3889 | 0.3935 |
| 0.66 | 0.4791 | 0.4831 |
| 0.82 | 0.5562 | 0.5596 |
| 0.98 | 0.6221 | 0.6247 |
| 1.14 | 0.6786 | 0.6802 |
| 1.30 | 0.7270 | 0.7275 |
| 1.46 | 0.7686 | 0.7678 |
| 1.62 | 0.7766 | 0.7769 |
| 1.94 | 0.7766 | 0.7769 |

For the series at one rise time, the source resistance is set from C so that eq. 10 gives each tau2/tau1 the rise time of tau2/tau1 = 2 at 50 ohm. Each point is then measured with its own tau1, run held on, and its own reference, except tau2/tau1 = 2, which is the sweep's own point at 50 ohm. S is compared with 1 - exp(-tau2/tau1), where tau2 is given by eq. 11 (`aperture`) for the measured t_r and tau1. The five rise times agree within 1.2 to 1.4 %. The optimum of eq. 13 at 1.50 is not searched for. The SNR at one bandwidth is flat within 0.04 dB from 1.25 to 1.75 (review RV17), far below what these figures resolve.

| tau2/tau1 | R_s, t_r and S (eq. 11) at tt | ss_hot | ff_cold |
|---|---|---|---|
| 1 | 278 ohm, 0.4375 ns, 0.6258 (0.6282) | 452 ohm, 0.8607 ns, 0.6273 (0.6285) | 196 ohm, 0.2481 ns, 0.6248 (0.6281) |
| 1.25 | 184 ohm, 0.4390 ns, 0.7094 (0.7109) | 286 ohm, 0.8635 ns, 0.7115 (0.7112) | 136 ohm, 0.2488 ns, 0.7075 (0.7106) |
| 1.5 | 123 ohm, 0.4405 ns, 0.7752 (0.7755) | 178 ohm, 0.8665 ns, 0.7777 (0.7758) | 97 ohm, 0.2496 ns, 0.7725 (0.7750) |
| 1.75 | 81 ohm, 0.4422 ns, 0.8266 (0.8260) | 104 ohm, 0.8698 ns, 0.8294 (0.8264) | 70 ohm, 0.2504 ns, 0.8235 (0.8254) |
| 2 | 50 ohm, 0.4437 ns, 0.8666 (0.8653) | 50 ohm, 0.8730 ns, 0.8694 (0.8658) | 50 ohm, 0.2512 ns, 0.8634 (0.8646) |

The bands were stated after the first run of the deck, at about twice the worst reading. A factor of 2 in the measured tau1 puts eq. 10 50 % away from the reading at tau2/tau1 = 8.0, and the gate-edge form reads t_r 122 % long. With an ideal switch (a conductance of 1 mS times the gate's share of VDD into 1 pF, tau1 = 1 ns), the same bench and analysis read tau1 = 1.0000 ns, t_r = 1.1210 ns against 1.1205 ns from eq. 10, and S = 0.7769 at tau2 = 1.5 ns. The settling pair reads 1.462 and 0.682 of 2^-11 against 1.464 and 0.683. The gate-edge form, in which the switch tracks until its conductance falls linearly to nothing over tau2, reads 2.490 ns. By hand it gives 2.49 ns, with 10 % at 0.562 ns and 90 % at 3.053 ns before the close (`tests/rc_sampler.test` cases 1.1 to 1.4, commit 74587a2).

A run takes 14 s a corner under `signoff` (24 ngspice runs) and about 2 minutes from the command line at tt, where `lamhold::spice::header` reads the kit's library with .lib for every run.

## Capacitance at N and the HD3 model

The distortion of the series sampler comes from the voltage dependence of the parasitic capacitance at N (the bipolar paper, Section V-B and the Appendix). `lamhold/fit.tcl` measures it on any netlist of `sha`, schematic or extracted, without naming a device, because extracted devices are renumbered. It copies the `sha` subcircuit flat, writing out the channel, bias and phase cells of the schematic with their nets named as Magic labels them (`xp_n`, `xn_m`), and brings the four hold nodes out as ports. A first run takes M and N from a settled acquisition into hold at -FS, zero and +FS. A second run holds the copy with CLK low, forces N of one channel at a time to each of 9 levels over its held range, and reads the current of a one-frequency .ac at 1 MHz. M is carried along with N through 1 F from a second AC source, so no current flows in C_H and the reading is the parasitic C_P(V) alone. With M left at AC ground through S1, the same .ac gives C_N, the whole capacitance at N, whose kT/C is the figure of the noise row (section Noise). A quadratic c0 + c1 v + c2 v^2 about the hold level at zero input gives alpha1 = c1/c0 and alpha2 = c2/c0.

`bin/lamhold fit NETLIST [CORNER]` prints the fit. `bin/lamhold hd3_model` is the `hd3_model` command bench of `signoff/sha.toml`. It drives M of the same copy from an ideal source at 21 levels over the full-scale range of M (0.422 V peak on each side at tt) with reltol = 1e-6 and vntol = 1e-9, holds each level from its own operating point, and reads the held differential N 10 ns after the CLK edge. A cubic in the offset of M, scaled to full scale, gives the signed HD3 as e3/(4 e1), which is compared with eq. 7. The bench fails when the standard error of the cubic term is not 10 dB below the predicted term. Once, the same core was driven at the 51 samples of a coherent cosine of 5 cycles, and the DFT of the held values gave -85.62 dB and the same sign, against -85.64 dB from the regression (`tests/fit.test` case 6.2).

| Figure at tt | Schematic | Extracted, `make extract` | Extracted, signoff |
|---|---|---|---|
| c0 (mean of both channels) | 48.2 fF | 84.9 fF | 88.4 fF |
| alpha1 | -0.0084 /V | -0.0100 /V | -0.0102 /V |
| alpha2 | +0.0497 /V^2 | +0.0254 /V^2 | +0.0241 /V^2 |
| c2 = alpha2 c0 | 2.40 fF/V^2 | 2.16 fF/V^2 | 2.13 fF/V^2 |
| C_H (C_N less c0) | 496.1 fF | 522.4 fF | 522.4 fF |
| C_N | 544.3 fF | 607.3 fF | 610.9 fF |
| sqrt(kT/C_N) | 87.25 uV | 82.60 uV | 82.37 uV |
| HD3, eq. 7 | -82.90 dB | | -84.37 dB |
| HD3, measured | -85.64 dB | | -88.75 dB |
| hd3_error_db | -2.74 dB | | -4.37 dB |
| standard error of the cubic term | -137.3 dB | | -140.4 dB |

The schematic and `make extract` columns are `bin/lamhold fit` and `tests/fit.test` on the netlists of commit 02d6557. The signoff column is the `hd3_model` bench of `signoff run signoff/sha.toml` on the same commit. The two extractions differ by 4 % in c0. The residual of the quadratic is under 0.03 % of c0 on every netlist.

The extracted wiring adds mostly linear capacitance at N (XP_N also couples 10 fF to CLK, which XN_N does not), so c0 nearly doubles and alpha2 halves. The two netlists are therefore compared on c2, which the wiring leaves alone. Its band is 15 %, and the extracted c2 is 10 % under the schematic's. C_N of the schematic is within 2.0 % of C_H plus the hand sum of `lamhold/gain.tcl` (533.9 fF), inside a 5 % band. C0 alone is not. The fit reads 48.2 fF against 37.7 fF from the hand sum, a 22 % miss against a 10 % band, listed in `tests/misses` and in `signoff/pending` as `lamhold:proof:c0_hand`. The largest gap is B_out's gate-to-bulk capacitance, which the kit's model gives as 10.0 fF at the hold level (an operating point of the capacitance run, tt, schematic) where the hand sum's saturation charge gives 2.8 fF. The hand gain of the held-gain section still lands within 0.2 %, so other terms of that prediction must lean the other way.

With the hand-set sizes, eq. 7 met its 3 dB band on the schematic and missed it on the extracted block. The miss followed from the assumption C0 much smaller than C_H, which no longer held with 88 fF at N. Keeping C_H + C0 through eq. 5 (`hd3_divided`, the bench's hd3_divided_error_db) accounted for -4.08 dB of the -4.37 dB. The row is judged on eq. 7 as the specification states it, so the sizer's C_H rule now keeps (1 + C0/C_H)^3 under 2 dB with the routes counted, and the sized block meets the row on its extraction (see the section on sizing). The sign row is met as well. The planted fault alpha2_sign flips the sign of alpha2 in the fit and fails `spec:hd3_model_sign`, and alpha2_doubled moves the prediction by 6 dB and fails `spec:hd3_model`.

## Predictions

`bin/lamhold predict [SIZES]` says beforehand what each bench will measure, at tt, ss_hot and ff_cold, and `--json` writes the same for the datasheet. It writes the netlist of the sizes, runs the level bench and the capacitance fit at each corner, and puts their operating points into the design equations. The supply figure is the hand sum of the supply section and the held gain the hand prediction of the held-gain section, both evaluated on the corner's levels with tt parameters.

| Figure | How it is predicted | Band |
|---|---|---|
| supply_ma | hand sum at the corner's VDD, 50 MS/s | 10 %, the band of the supply test |
| held_gain | follower gains and C_H/(C_H + C_N) from the closed-form prediction of `lamhold/gain.tcl` | 10 %, the band of the held-gain test |
| kt_uv | kT over C_H at the corner's MIM density plus the hand sum at N, at the corner's temperature | 10 %, the band of the noise runs |
| feedthrough_db | R_S1 times B_in's gate-source capacitance and subthreshold gm at the input peak, through the hold gain | 3 dB |
| settle_ns | from the CLK edge, the sum of three parts that the settling split shows: the time to S1 closing from the clocked run (`swing.sp`), B_out's (C_L + junction + 80 fF on OUT)/(gm + gmbs) times ln of the full-scale step over the 0.1 % band, and V_B1's tail (section Settling split) | 50 % |
| acquisition_ns | the largest step at M slewed by the sink current, then settled to 0.1 % of the span at M with (C_H + C_N)/gm of B_in, against the 10 ns half period | 50 % |
| pedestal_mv | check 5c of the level report: 3 sigma of the B_in pair and of the sinks through B_in's least gm/Id, through the greatest hold gain of the run | 50 % |
| hd3_dbc | eq. 7 with the fitted alpha2 and the full-scale amplitude at M | 3 dB, the band of the hd3_model row |
| hd3_followers_dbc | HD3 of the DC transfers of B_in in acquisition and B_out in hold, taken through the hold to the differential output at full scale | none of its own, it is part of thd_dbc |
| thd_dbc | harmonics 2 to 9 of the same cascade, with the HD3 of eq. 7 added to the followers' with its sign | 3 dB |
| hold_noise_uv | kT (2/3) gm/(g_out C) of B_out and its sink at one output, with C the 0.5 pF load and the 80 fF on OUT, the rms of the two channels at the input peak | none of its own, it is part of sndr_db |
| noise_out_uv | kT/C at N of both channels through B_out's gain, and hold_noise_uv of both outputs, at OUTP - OUTN | none of its own, it is part of sndr_db |
| sndr_db | the full-scale tone at the held output over thd_dbc's harmonics and noise_out_uv | 3 dB, the band of thd_dbc, which sets it |

The settling, acquisition and pedestal bands are wide because each model leaves out a known term. Settling now starts at the CLK edge, but takes V_B1's recovery as linear and the three parts one after another, and its layout allowances are one extraction's. Acquisition takes N as clamped and counts no parasitic at M. The pedestal leaves out the mismatch of charge injection and of C_H. The hold benches now measure all four on the schematic at tt (section Hold benches). The pedestal (3.25 against 2.55 mV) and the feedthrough (-67.28 against -66.27 dB) land inside their bands. The settling prediction (1.20 against 3.43 ns) and the acquisition prediction (3.52 ns against the 10 ns window) miss, as do the feedthrough at ss_hot (-58.34 against -62.03 dB), and all three are listed misses.

| Figure | tt | ss_hot | ff_cold | Measured |
|---|---|---|---|---|
| supply_ma | 2.018 | 1.998 | 2.038 | 2.014, 1.959, 2.103 mA (supply.sp, schematic) |
| held_gain | -0.6627 | -0.6511 | -0.6726 | -0.6599 at tt (hold.sp, schematic) |
| kt_uv | 88.12 | 101.4 | 77.71 | 87.25 uV at tt from the fit's C_N (schematic) |
| feedthrough_db | -65.76 | -55.86 | -70.48 | |
| settle_ns | 0.764 | 1.038 | 0.556 | |
| acquisition_ns | 3.02 | 2.75 | 3.33 | |
| pedestal_mv | 3.62 | 3.57 | 3.65 | |
| hd3_dbc | -82.90 | -83.47 | -81.99 | -85.64 dB at tt (hd3_model core, schematic) |

The predictions are `bin/lamhold predict` at commit 609aea1 (the pedestal row) and ab384f8 (the others, unchanged since). The measured supply and held gain are the figures of the supply and held-gain sections above, and the others come from the previous section. Every measured figure lies inside its band. The feedthrough at ss_hot is the figure to watch, 0.9 dB inside the -55 dB row (review BU2). V_B1 sits lowest there (1.81 V in hold against 2.07 V at tt), so B_in has a gm of 2.5 uS at the input peak against 0.35 nS at tt, and S1 is weaker too (245 against 149 ohm).

The table is for the hand-set sizes, and the section on sizing gives the predictions of the sized block. A sink cut to one finger of twelve gives an acquisition of 27.3 ns at ss_hot against the 10 ns window, and `predict` reports it unfinished (`tests/predict.test` case 5.1). That is the cut that the follower_bias_cut fault will use, once the settling bench exists.

### THD with the followers

Eq. 7 covers the sampling core alone, and on the sized block it gives about -91 dBc. Review RV3 measured -64.7, -62.6 and -65.6 dBc at tt, ss_hot and ff_cold on the extraction with a held-sample bench, nearly all of it HD3 of the source followers, so `predict` now adds them (`lamhold/followers.tcl`).

Two DC decks give the transfers. `benches/followers_acq.sp` holds the block in acquisition with CLK high, sweeps both inputs in antiphase over full scale in 41 steps and reads M of each channel. `benches/followers_hold.sp` holds it with CLK low, so S1 ties M to V_B1 and S2 is open, and forces N of each channel from its -FS to its +FS hold level while it reads OUT. N has no port, so the deck puts its source on the flattened name `xdut.xp.n`, which ngspice joins to the node inside the block. `tests/followers.test` checks that OUT follows that source, and that a source on a name the block does not have leaves OUT flat and fails. Both decks take every sink line from the block's own bias, NOUT included, so they follow any change to it. The hold levels of N at -FS, zero and +FS come from the level run of the capacitance fit on the same netlist.

Each transfer is fitted with a polynomial of degree 7, whose residual is 0.14 uV at tt. Degree 9 moves HD3 by less than 0.001 dB. Held N is taken as the parabola through the three hold levels against M. We evaluate the differential output of both channels at 256 points of one period of a full-scale cosine and take harmonics 2 to 9 from a DFT. For a cosine input the cosine parts carry the sign, so the followers' HD3 is added to that of eq. 7 with its sign. Both are negative on this block. `thd_dbc` is the root sum of squares of harmonics 2 to 9 with the combined HD3 in place. HD2 cancels between the two channels, which are identical in the schematic.

| Figure (dBc) | tt | ss_hot | ff_cold |
|---|---|---|---|
| hd3_dbc, eq. 7 alone | -90.85 | -90.68 | -90.22 |
| hd3_followers_dbc | -64.31 | -62.34 | -65.51 |
| hd3_total_dbc | -63.91 | -62.02 | -65.01 |
| thd_dbc | -63.91 | -62.01 | -65.01 |
| held-sample run, schematic | -64.72 | -62.74 | -65.75 |
| review RV3, extraction | -64.7 | -62.6 | -65.6 |

The predictions are `bin/lamhold predict` at commit f4ee3c4, whose sizer gives the same sizes as before. The held-sample row comes from a run outside the repository on the schematic of the same commit, set up as the thd bench will be: 4.902 MHz, that is 5 cycles in 51 samples at 50 MS/s, 2 Vpp differential, 0.5 pF on each output, 20 periods of warm-up, one sample read 0.5 ns before each acquisition edge, reltol 1e-5, and a direct DFT with HD3 at bin 15 and harmonics 2 to 9 at their aliased bins. Its HD3 has the sign of the prediction at all three corners. At tt, 100 periods of warm-up give -64.74 dBc and reltol 1e-4 gives -64.70 dBc. The prediction is 0.7 to 0.8 dB pessimistic at every corner, well inside its 3 dB band. About 0.4 dB of that comes from taking eq. 7's term in full, although the hd3_model bench finds the core 2.7 dB under eq. 7 on the schematic (see the section on the HD3 model). `tests/followers.test` case 5.1 holds the prediction at tt to the thd bench on the schematic within the band. With NOUT on its own diode it reads -63.90 against -64.66 dBc (commit 91b69cd), and the extraction gives -64.63 dBc (see the section on the thd bench).

The DC decks leave out what happens while B_in tracks, that is the current it supplies into C_H (about 15 uA peak at 4.9 MHz against the 614 uA of the sink at tt) and the phase of the sample. They also leave out the step that NOUT takes at the hold edge. In the held-sample run at tt NOUT sits at 0.994 to 0.998 V in hold, against 1.005 V at DC. Forcing NOUT to 0.996 V in the hold deck moves the followers' HD3 by only 0.01 dB.

## Sizing

`bin/lamhold size specs/sha.spec`, which `make` runs, sizes each channel from its seed and writes `build/sha/sizes.tcl` and `build/netlist/sha.spice`, and `doc/sizing.md` with every rule's figures. The nfet seed is the hand-set sizes. A pass runs the level bench, and for the nfet channel the clocked run `swing.sp`, at tt, ss_hot and ff_cold and the capacitance fit at tt, then applies the device rules below in order, each to the operating points of its own corner. A round repeats the pass until the sizes stop changing or three passes are done, then sets the levels. Two rounds are run, and the sized channel is then checked against conditions 1 to 6 at all six level corners and predicted at the three corners of the specification. The rules change only finger counts, the side of C_H, the input common mode and the foot of the V_B2 ladder, so lengths, finger widths, the rest of the bias and the phase generator stay as seeded.

| Sized | Rule | Corner |
|---|---|---|
| C_H | the largest of three needs: eq. 7 within 2 dB with the routes at N added, HD3 of eq. 7 at the full-scale swing of M in phase with the followers' HD3 under the thd row less the 3 dB band of thd_dbc, and sqrt(kT/C_N) 6 dB under the sndr row at 125 C | tt, the noise at the hottest corner |
| S1 | feedthrough of eq. 4 with B_in's subthreshold gm at the input peak (`feedthrough_node`), 3 dB under the feedthrough row | ss_hot |
| B_in fingers | W*L for a 3 sigma pedestal (check 5c) of the pedestal row over 1.5, with the sinks' share as the run gives it | tt, ss_hot and ff_cold, the largest |
| B_in sink | slew of the largest step from V_B1 plus settling to 0.1 % with B_in's gm, in half of the 10 ns window over 1.5 | ss_hot |
| B_out and its sink | the settling prediction of `predict` (S1 closing from the clocked run, B_out into 0.5 pF, its source junction and 80 fF on OUT, and V_B1's tail) within the settling row over 1.5, both scaled together; the pfet channel, which has no clocked run, takes 2.5 ns to S1 closing | ss_hot |
| S2 | N clamped back to V_B2 to 0.1 % of the span at M, through S2 into C_H plus C0, in the other half of the window over 1.5 | ss_hot |
| input common mode, ladder foot | the least margin in V of conditions 1 to 4, check 2b in V and the drive of S2's nfet half made greatest | all six |

The factor of 1.5 is the 50 % band of the settling, acquisition and pedestal predictions, and the 3 dB of feedthrough is its band, so a prediction at its target still meets the row at the edge of its band. The C_H rule that binds is eq. 7 itself. The hd3_model row compares the measured HD3 with eq. 7, which drops (1 + C0/C_H)^3, so C0 of about 88 fF on the extracted block cost 4.1 dB at C_H = 0.5 pF. The rule keeps that factor under 2 dB with C0 from the fit plus 40 fF, the routes that extraction added at N (88.4 fF against 48.2 fF at tt, commit 02d6557). The other two needs are far smaller (318 fF for HD3 and 7 fF for noise, `bin/lamhold size` at commit f4ee3c4), so the noise row at C_H/4 is not what the C_H rule guards.

Most of the thd row goes to the followers. Their HD3 is measured at tt on the sizes of each pass with the decks of the section on predictions. At commit f4ee3c4 it is -64.3 dBc, which leaves eq. 7 -80.0 dBc under the -63 dBc of the row less the band. The two are taken in phase, the worst case, although on this block they also share a sign. When the followers alone reach the limit, no C_H can help, so the sizer stops with an error that names rows.thd and the followers' figure. The rule used to hold eq. 7 10 dB under the row, which the followers alone miss by 5.7 dB.

S2 and C_H pull on each other through C0, because a larger S2 adds junction at N and a larger C_H needs a larger S2 to clamp N in time. That is why the window is split evenly between M and N. The level rule takes the margins of conditions 1 to 4 at a base point and at two steps (0.1 V of common mode, 1 um of ladder foot), treats each as linear in both, and takes the point whose least margin is greatest, then the next least. Margins that neither step moves (S1's overdrive, set by V_B1) stay in the report but do not steer. Check 2b is in A, so the rule reads it in V as id/gm ln(ceiling/id) of B_in in hold, the rise of B_in's gate that would bring its current to the ceiling. Without it the first trial lifted the common mode by 0.3 V for N's headroom under VDD and left no S1 able to hold the feedthrough. The drive of S2's nfet half is in the same set, because at ss_cold_3v0 with V_B2 at 1.73 V the nfet half never turned on and the pfet half sampled (check 6g).

`make size-time` sizes from scratch in a folder of its own and prints the wall time and the count of ngspice runs. Runs go side by side, one per processor or `LAMHOLD_JOBS`, each in its own folder and each with one thread.

### The sized block and the channel choice

The nfet channel is kept. Since the settling repair the pfet channel is not sized: its B_out rule, without a clocked run, takes the constant 2.5 ns to S1 closing and V_B1's tail as well, and the B_out it needs brings the supply hand sum to 3.55 mA at 3.6 V against the 3 mA row (`doc/sizing.md`). At commit 91731b3 both channels met conditions 1 to 5 at every corner they are judged at, with nearly equal least margins from the same check, the overdrive of the better half of S2 at ss_cold_3v0, where V_B2 sits between N's headroom under VDD (or above VSS) and the B_out sink's. The nfet channel led by 1.5 mV and drew less current. The table below gives that run. From commit 617e836 the B_out rule of the pfet channel counts the junction that `predict` counts, B_out's drain to its own well, and no gmbs, because its body is on OUT. B_out and its source then grow, and the pfet channel needs 3.01 mA at 3.6 V by the supply hand sum against the 3 mA supply row, so the sizer refused it and reported why (`doc/sizing.md`, run 617e836). Since NOUT has its own diode (see the section on bias lines), the pfet channel sizes to 13 B_out and 21 sink fingers and 2.84 mA at 3.6 V by the hand sum, inside the supply row, and the nfet channel is kept on its least margin, 54.4 mV against 52.9 mV (`doc/sizing.md`, the run of this change). The pfet layout is not drawn.

| | nfet channel | pfet channel (91731b3) |
|---|---|---|
| least margin of conditions 1 to 4 | 54.4 mV, 4b at ss_cold_3v0 | 52.9 mV, 4b at ss_cold_3v0 |
| next least | 59.8 mV, 3e at ss_cold_3v0 | 103 mV, 3b at ss_cold_3v0 |
| input common mode | 1.95 V | 0.89 V |
| HD3 of eq. 7, tt / ss_hot / ff_cold | -90.8 / -90.7 / -90.2 dBc | -92.7 / -87.2 / -96.1 dBc |
| feedthrough, tt / ss_hot / ff_cold | -67.3 / -58.3 / -71.9 dB | -67.2 / -57.1 / -71.5 dB |
| pedestal, tt / ss_hot / ff_cold | 3.25 / 3.18 / 3.29 mV | 3.30 / 3.30 / 3.28 mV |
| supply, tt / ss_hot / ff_cold | 2.399 / 2.372 / 2.426 mA | 2.665 / 2.622 / 2.708 mA |

The figures are `bin/lamhold size` at commit 91731b3, and the nfet column is the same at 617e836. Those runs did not count the followers' distortion. With the followers the nfet channel predicts a THD of -63.9, -62.0 and -65.0 dBc (see the section on predictions).

The sized nfet channel differs from the hand-set sizes as follows.

| Device | Hand-set | Sized | Rule that moved it |
|---|---|---|---|
| C_H | 15.6 x 15.6 um, 496 fF | 23.2 x 23.2 um, 1.08 pF | eq. 7 within 2 dB with C0 of 46.4 fF plus 40 fF of routes |
| XS1 | 10 fingers | 20 fingers, 123 ohm at ss_hot | -58 dB feedthrough at ss_hot, with the larger hold gain of the larger C_H |
| XBIN | 8 fingers, 60 um2 | 11 fingers, 82.5 um2 | the 3.33 mV pedestal at ff_cold, with the larger hold gain |
| XSINK | 12 fingers, 300 uA | 23 fingers, 595 uA at ss_hot | slewing the larger C_H within 3.33 ns at ss_hot |
| XS2, XS2P | 2 fingers each | 5 fingers each, 369 ohm | N clamped within 3.33 ns into the larger C_H |
| XBOUT, XOSINK | 6 and 16 fingers, 400 uA | 4 and 11 fingers, 275 uA | settling from the CLK edge predicted at 3.17 ns at ss_hot against 3.33 ns (S1 closes at 0.79 ns, V_B1's tail 0.72 ns) |
| XB1, XB1SINK | 4 and 4 fingers, 100 uA | 8 and 8 fingers, 200 uA (seeded, not sized) | V_B1's tail, attempt 3 of the settling repair |
| XDCB2 | one 25 x 25 um MIM | two 30 x 30 um MIMs (seeded) | the residue of acquisition, attempt 2 of the settling repair |
| phase generator | 22 devices with CKD at L = 1 um | 10 devices, PHB driven 40/80 um (seeded) | the phases, attempt 2 of the settling repair |
| input common mode | 2.0 V | 1.95 V | level rule |
| XRBOT | 8 um | 6.15 um | level rule, V_B2 lower for N's headroom under VDD |

On the extracted block (`signoff run signoff/sha.toml` on the same sizes at commit 31ac3b6, whose sizer gives the same sizes) C0 is 88.5 fF, C_H 1.14 pF, and the hd3_model bench measures -93.17 dB against -91.62 dB from eq. 7, an error of -1.56 dB with the same sign and a standard error of -140.4 dB. The supply bench gives 2.454, 2.387 and 2.546 mA at tt, ss_hot and ff_cold against the predicted 2.399, 2.372 and 2.426 mA, within 5 %. The block measures 36 535 um2.

## Views

`bin/lamhold size` writes the xschem schematics of `sha` and of its three cells, and a symbol for each, into `xschem/`. Each device is the kit's own symbol (`sky130_fd_pr/nfet_g5v0d10v5.sym` and the like) with the widths, lengths, finger counts and junction areas that the netlist writer gives it, placed six to a row with a net label on a short stub at every pin. The cell symbols keep the port order of the netlist, so the subcircuit lines agree. The symbol of `sha` carries a `spice_sym_def` of one comment line, so a testbench that places it netlists `sha` as an instance alone and `signoff` can put the extracted netlist in its place. The views are committed, and CI fails when `make` writes them differently.

`tests/views.test` netlists `xschem/sha.sch` with xschem in batch, as an LVS netlist with `sha` as a subcircuit, and compares it with `build/netlist/sha.spice` through netgen and the kit's set-up file. A copy with B_in's width raised by 10 um fails on netgen's property check, and a copy with B_in's source moved to the sink's drain fails on the topology. This compares two views of our own. The layout is still compared only by `signoff`.

The supply bench is now `benches/supply.sch`, which places `xschem/sha.sym` with its sources, the two 0.5 pF loads and the control lines in a code block. `make` netlists it to `build/benches/supply.spice`, which `signoff/sha.toml` names. On the sized schematic at commit 62b79b1 the plain deck `benches/supply.sp` gave 2.360968, 2.307453 and 2.440720 mA at tt, ss_hot and ff_cold, and the netlisted testbench gives the same three figures to all seven digits. The same deck run twice gives the same digits, so the run-to-run spread is below that resolution. Under `signoff run` on the extracted block the netlisted testbench gives 2.454, 2.387 and 2.546 mA (CI on a clean clone of commit c5f2b7d), the figures that the plain deck gave at commit 31ac3b6.

## Layout

![Layout of sha](sha-layout.png)

The picture is `make picture` (`layout/render.py`, KLayout with the kit's layer colours) of the layout of commit 91e2f69. The block is 443.8 x 80.8 um, 35 864 um2 under `signoff run` on that commit, inside the 50 000 um2 stretch row on area.

`layout/sha.tcl` draws the block in Magic from `build/sha/sizes.tcl`, so a new sizing redraws it. Every device is a cell of the kit's Magic generators with its own guard ring tied to its body. The floorplan (`layout/floorplan.tcl`) has two rows with one routing channel between them:

| Region | Lower row | Upper row |
|---|---|---|
| channel P, from the left edge inwards | B_in sink, steering switch, B_out sink | B_in, sink switch, S1, C_H, S2 (nfet and pfet), B_out |
| shared, centre | V_B2 capacitors at both ends, the IBIAS capacitor, the mirrors, V_B1's buffer and sink, VX, the NOUT diode, the cancel capacitor | the pfet mirrors, V_B2's buffer, the V_B1 capacitor, the phase generator, the V_G2 divider with its 40 um resistor on its side |
| channel N | the mirror image of channel P | the mirror image of channel P |

Channel N is channel P flipped left to right about the centre line of the block, device for device, and every riser of channel N is the mirror of its twin in channel P. Each channel is one group: M joins B_in, the sink switch, S1 and the bottom plate of C_H, which lie side by side, and N joins the top plate to S2 and B_out on the other side of C_H. The tracks of M and N are 41.0 and 32.1 um long and share one lane end to end, 11 um apart. The input pins are on the outer edges, 9.4 um from B_in's gate, and each output leaves on m3 straight down from its B_out sink to the bottom edge. CLK enters on m3 from the top edge straight into the phase generator, and IBIAS from the bottom edge into the reference diode. The lengths are printed in `build/layout.log` at every run.

Every net of a device has an m2 strap over the device and one m3 riser to its m2 track in the channel, and no two risers share an x position, so the channel needs no vertical constraints. Where a riser meets another net's track, the two cross at right angles on m3 over m2. The tracks are packed into lanes, first fit in order of their left end, from VSS at the bottom to VDD at the top:

- the inputs, then the outputs, a lane each;
- the clock and the phases;
- the bias lines, with IBIAS between V_B2 and V_B1, whose capacitors hold them still (1.25 pF on V_B1, two of 1.8 pF on V_B2);
- the channels' own nets (M, N and the sink drain), next to VDD and to the upper row that holds their devices.

A net of channel P shares its lane with its twin in channel N. A line that both channels share, the phases among them, runs as far right of the centre line as left of it, so it couples to both channels alike. The bias lanes lie between the phases and the hold nodes, so the nearest phase track runs 6.9 um below the lane of M and N.

A frame of substrate tap (mvpsubdiff with its contacts, li and m1) runs around the block, with a wall between each channel and the shared devices, so each channel sits in a ring of its own. The frame is tied to VSS by two vias on each wall where it crosses the VSS track. The sizer's channel is drawn only. The layout refuses a pfet sizes file, as before.

Before this floorplan the block was one strip, 435 x 92 um at commit 6de7e84, with both channels in the lower row, the hold capacitors at the far ends of the upper row and every net in the one channel. The lanes already paired the channels' nets, which had brought the extracted pedestal means from -1.0 to -1.9 mV (commit 9cc4ec9) to +0.1 to +0.3 mV (commit 6de7e84, review RV2), but M and N ran across the block and the channels were placed side by side, not flipped.

`layout/sha.tcl` takes the floorplan's rows and fails unless they place every device of the topology exactly once (`draw::covers`), which would have caught the second V_B2 capacitor that the old hand list left out. `tests/layout.test` checks that rule on planted floorplans and checks that every device of channel N in `build/mag/sha.mag` is the flipped copy of its twin about one vertical line, with a planted copy moved by one unit and another not flipped.

### The floorplan repair on the extraction

`signoff sim` on the extraction before (commit 2e30d20, the old floorplan with the offset figure of the thd bench) and after (commit 91e2f69, this floorplan), and C0 at N from `bin/lamhold fit` on signoff's extracted netlist. The schematic columns are `signoff sim --schematic` and `bin/lamhold fit` on `build/netlist/sha.spice` at commit 2e30d20. The pedestal without mismatch is the pedestal deck alone (`bin/lamhold run build/benches/pedestal.spice CORNER NETLIST`) on the same netlists. The sizes are the same in every run.

| Figure | Corner | Schematic | Before | After |
|---|---|---|---|---|
| pedestal without mismatch | tt | 0.000 mV | +0.197 mV | 0.000 mV |
| | ss_hot | 0.000 mV | +0.104 mV | 0.000 mV |
| | ff_cold | 0.000 mV | +0.312 mV | 0.000 mV |
| pedestal mean of 40 samples | tt | -0.133 mV | +0.181 mV | -0.031 mV |
| | ss_hot | -0.135 mV | +0.091 mV | -0.025 mV |
| | ff_cold | -0.133 mV | +0.293 mV | -0.034 mV |
| pedestal mean - 3 sigma to mean + 3 sigma | tt | -2.69 to 2.43 mV | -2.95 to 3.32 mV | -3.18 to 3.12 mV |
| | ss_hot | -2.63 to 2.36 mV | -2.99 to 3.17 mV | -3.10 to 3.06 mV |
| | ff_cold | -2.75 to 2.48 mV | -2.91 to 3.49 mV | -3.24 to 3.17 mV |
| held-sample DC offset (thd bench) | tt | 0.0000 mV | 0.194 mV | 0.0000 mV |
| | ss_hot | 0.0001 mV | 0.106 mV | 0.0000 mV |
| | ff_cold | -0.0004 mV | 0.307 mV | -0.0001 mV |
| HD2 (thd bench) | tt | -138.7 dBc | -119.8 dBc | -126.5 dBc |
| | ss_hot | -139.1 dBc | -117.5 dBc | -118.5 dBc |
| | ff_cold | -129.5 dBc | -116.2 dBc | -118.2 dBc |
| C0 at N, channel P / N | tt | 45.9 fF | 80.7 / 81.0 fF | 69.4 / 69.4 fF |
| | ss_hot | 46.7 fF | 81.9 / 82.2 fF | 70.4 / 70.4 fF |
| | ff_cold | 45.2 fF | 79.8 / 80.1 fF | 68.7 / 68.7 fF |
| settling | tt | | 2.41 ns | 2.40 ns |
| | ss_hot | | 3.26 ns | 3.25 ns |
| | ff_cold | | 1.91 ns | 1.92 ns |
| feedthrough | tt | | -60.10 dB | -64.88 dB |
| | ss_hot | | -56.65 dB | -60.64 dB |
| | ff_cold | | -63.28 dB | -68.95 dB |
| THD | tt | -64.82 dBc | -64.98 dBc | -64.76 dBc |
| | ss_hot | -62.78 dBc | -62.98 dBc | -62.81 dBc |
| | ff_cold | -65.81 dBc | -65.93 dBc | -65.65 dBc |

`signoff` prints the pedestal as mean minus and plus 3 sigma, so the mean is the middle of the two. The before means were also taken from the 40 samples of each corner, and they agree with the middle of the printed pair.

The two channels are now alike on the extraction. Their capacitances agree to the digit (M 132.7 fF, 47.6 fF of it to N, N 73.6 fF, OUT 48.9 fF on signoff's extraction at tt), and C0 at N is the same in both. Without mismatch the pedestal is zero on the extraction as on the schematic, where the old floorplan left +0.10 to +0.31 mV, and the DC offset of the held samples falls from 0.11 to 0.31 mV to under 0.1 uV. The 40-sample means lie 0.10 to 0.11 mV from the schematic's, inside the standard error of such a mean (sigma over the root of 40 is 0.17 mV), and since both are zero without mismatch we take the difference to come from the draws. HD2 stays 11 to 21 dB above the schematic's. At -118 dBc it is under 1 uV on a 680 mV tone, near the resolution of the deck's tolerances, so we do not read a channel difference into it.

The feedthrough gains 4.0 to 5.7 dB. In the old strip each input ran beside its output in the next lane (8.8 fF from INP to OUTP at tt), and now the inputs reach B_in over 9.4 um at the outer edges while the outputs leave straight down from their sinks, so the two no longer couple. At ss_hot the extraction is 1.0 dB worse than the schematic (-61.60 dB, commit 6de7e84), where it was 5.0 dB worse. Settling hardly moves. It is set by the phases and V_B1's tail (section Settling split), not by the hold nodes, and THD is set by the followers' HD3, which the layout moves by 0.3 dB at most.

C0 at N falls by 11.3 fF but is still 23.5 fF above the schematic. Of N's 26 fF to nets other than M, 7.5 fF is to VSS, 6.1 fF to VDD, 5.9 fF to V_B2 inside S2 and 2.1 fF to OUT inside B_out. The pedestal's sigma on the extraction is 1.03 to 1.07 mV against 0.83 to 0.87 mV on the schematic, before and after, so the floorplan is not its cause.

The area fell from 40 088 to 35 864 um2. Standing, the V_G2 resistor (`rtop`, 40 um long) would set the upper row at 45.8 um where the tallest other device is 25.4 um, so the floorplan turns it on its side (42 461 um2 before that). The common-centroid array of unit capacitors for each C_H is the next part of the layout and is open in `signoff/pending`.

## Hold benches

The settling, feedthrough, pedestal and thd rows each have an xschem testbench in `benches/` that places `xschem/sha.sym` with ideal sources, 0.5 pF on each output and IBIAS drawn from the VDD source, so the reference current counts in the supply. The levels come from the sizes. Every bench carries the parameter block `tcleval([lamhold_levels])`, which `xschemrc` fills from `build/sha/sizes.tcl` with the input common mode, a quarter of the differential full scale on each input, and IBIAS. `make benches` netlists the benches and refuses a deck whose levels differ from the sizes (`bin/lamhold agree`). Before this the supply bench drove 2.0 V where the sizer had chosen 1.95 V (review RV7).

Where a bench needs more than `meas`, the deck writes its waveforms with `wrdata` into its run folder and a Tcl post script (`benches/settling.tcl`, `benches/feedthrough.tcl`, `benches/thd.tcl`) reads them and prints the figures. `signoff run` judges every row on the extraction at tt, ss_hot and ff_cold.

### Settling

The deck runs four transients. Two are references, one for +FS and one for -FS, which start from the operating point in acquisition, so their acquisition is fully settled, and hold from the CLK edge at 30.05 ns. The other two are the steps, which are clocked for one period at the old input, step at the acquisition edge at 20.05 ns and hold from 30.05 ns. Every run ends 40 ns after its hold edge. The band is 0.1 % of the difference of the two references' final values (1.34 mV at tt on the extraction). The post script finds the edges from the midpoint of CLK, takes the last time the output leaves the band around the reference of its new input, and prints the 40 ns window where a run ends outside the band. The deck's own `meas ... when ... cross=last` gives the same times within 4 ps on every run so far, and `tests/settling.test` holds the two within 20 ps on the schematic at tt. The deck runs at reltol 1e-4 with 20 ps steps, which reads the extraction at tt within 2.3 ps of reltol 1e-5 and 5 ps steps.

| Corner | Extraction after the repair | Extraction at commit 91b69cd | Extraction at commit 9cc4ec9, rise / fall | Step end against its reference, rise / fall, at 9cc4ec9 |
|---|---|---|---|---|
| tt | 2.41 ns | 4.89 ns | 6.31 / 4.73 ns | +0.96 / -0.61 mV |
| ss_hot | 3.26 ns | 7.54 ns | 40 (window) / 7.37 ns | +1.39 / -0.74 mV |
| ff_cold | 1.91 ns | 3.75 ns | 4.06 / 3.34 ns | +0.56 / -0.53 mV |

"After the repair" is `signoff run` at commit 6de7e84, the worse of the two steps; the band is 1.30 to 1.38 mV. Commit 91b69cd is the block after the lanes of the routing channel, and 9cc4ec9 the block on the sizes of commit cc27ae8; on the schematic (`signoff sim --schematic` at commit 112ad3b) that block took 3.43, 5.27 and 2.47 ns. Rise is the -FS to +FS step.

The rest of this section describes the block before the repair, which met the row at ff_cold only. The review measured 4.69, 6.51 and 3.57 ns on the extraction and 3.15, 4.42 and 2.38 ns on the schematic. Its decks took the final value from the end of each step's own hold. If our post script does the same, these runs give the review's figures within 0.01 ns, so the difference is the reference and not the block. No acquisition finishes within its 10 ns. At the hold edge M is still 1.4 to 3.7 mV from its settled value, in the same direction in both channels, because V_B2 is kicked at the acquisition edge, undershoots by about 120 mV and is still about 40 mV low at the hold edge (schematic, tt). N follows V_B2, and the current through C_H shifts B_in's V_GS. Most of that error is common mode, but the channels sit at different levels, so 0.2 to 1.4 mV of it reaches the differential output. On the slow tail of the extraction (about 0.3 mV/ns near the band at tt) that moves the time at which the band is entered by up to 1.6 ns. At ss_hot the -FS to +FS step ends 1.39 mV from its reference, outside the 1.30 mV band, so the figure is the window. Settling is therefore as much an acquisition problem as a hold one, which the repair of RV1 has to take into account.

The sized block with its B_in sink cut to one finger (the follower_bias_cut fault) never gets inside the band. On the extraction of a patched copy, `signoff sim` reads 40 ns at all three corners, with the step ends 754, 665 and 790 mV from their references at tt, ss_hot and ff_cold. At ff_cold the clean block meets the row at 4.06 ns. After the repair the clean block meets the row at every corner, and `signoff run` catches the fault.

### Settling split

`bin/lamhold split [NETLIST] [CORNER]` runs `benches/split.sp`, the settling bench's four runs with the phases, M, N, OUT, V_B1 and V_B2 written out, on the schematic netlist or on the extraction of `signoff` (whose flat names it takes), and `lamhold/split.tcl` reads the parts of each step from the CLK hold edge: PHA and PHB at mid-rail, the differences of M and of N between the channels inside the band referred to each node by its move over the output's, the settled reference's own settling time, the step's, and what the step ends short of its reference (the residue of acquisition). It also reads V_B1's sag, V_B1 and the output common mode at the reference's settling time, their ratio to the band (the conversion of common mode into the differential output), and V_B2 at the hold edge of the step against its end. `tests/split.test` holds the step times within 20 ps of the settling bench, and the band and the residues within 1 uV of its figures.

Before the repair, at ss_hot (rise step; the fall step agrees within 0.15 ns):

| Run | PHA | PHB | M in band | N in band | Reference settled | Step settled | Residue | V_B1 sag | Output common mode at reference settled | Conversion | V_B2 at hold edge |
|---|---|---|---|---|---|---|---|---|---|---|---|
| schematic | 0.64 ns | 1.97 ns | 3.18 ns | 2.79 ns | 4.14 ns | 4.84 ns | 0.67 mV | -266 mV | -67.1 mV | 1.99 % | -36.6 mV |
| extraction | 1.02 ns | 3.10 ns | 4.60 ns | 4.25 ns | 5.84 ns | 7.41 ns | 0.80 mV | -270 mV | -65.3 mV | 1.99 % | -45.8 mV |

The schematic is that of commit dd0da7e, and the extraction is `signoff sim` of the same commit; both are `bin/lamhold split` at ss_hot. The split shows four parts:

- The phases. PHB reached mid-rail 1.97 ns after the CLK edge on the schematic and 3.10 ns on the extraction, where the phase lines carry 70 to 150 fF of wire each (PHB 147 fF, PHA 70 fF, PHBB 91 fF) on gates of 2 to 5 um. That is 2.3 ns of the 3.2 ns that extraction added to the step.
- The move of M, N and OUT once S1 closes, 1.2 to 1.5 ns to the band on either netlist, B_out's own settling among it.
- The tail of V_B1. Both S1 take the charge of both M nodes at once, V_B1 sags by 270 mV and recovers with its buffer's conductance (a time constant of about 1.8 ns). The channels' gains from N to OUT differ by about 2 % at full scale, so the common mode of the outputs, still 65 mV off when the reference enters the band, is what is left in the difference.
- The residue of acquisition. N is clamped at the acquisition edge while M is still at V_B1, so V_B2 is pushed up by 360 mV and then pulled 65 mV under its level as M falls; its buffer only sources the current of XB2SRC, so it is still 37 to 46 mV low at the hold edge and the step ends 0.67 to 0.80 mV from its reference, half of the 1.3 mV band.

The capacitance at the hold nodes on that extraction, read from its netlist and summed over every capacitor at the node: M 152.6 fF (55.8 fF of it to N, which adds to C_H), N 102.7 fF, OUT 76.7 fF. `predict` takes 100 fF at M, 50 fF at N and 80 fF at OUT as its allowance for the layout (M and N less their coupling to each other), the same for every corner.

The repair, one attempt at a time, each on the extraction at tt, ss_hot and ff_cold (`signoff sim ... settling`):

| Attempt | tt | ss_hot | ff_cold | Kept |
|---|---|---|---|---|
| before (commit dd0da7e) | 4.89 ns | 7.54 ns | 3.75 ns | |
| 1. cross-coupled generator, S1 opens before S2 closes | 2.42 ns (schematic) | 3.20 ns (schematic) | 1.93 ns (schematic) | no: N 430 mV above VDD at ss_cold_3v0 (review HB3), so no extraction was run |
| 2. PHB two stages after PHA with a 40/80 um driver, one V_B2 capacitor of 30 x 30 um | 2.94 ns | 4.09 ns | 2.37 ns | yes |
| 3. V_B1's buffer and its sink doubled, so that the sizer's prediction with V_B1's tail fits the row over 1.5 | 2.43 ns | 3.29 ns | 1.94 ns | yes |
| 4. the second V_B2 capacitor drawn, and PHBB driven from PHA beside NB | 2.41 ns | 3.26 ns | 1.91 ns | yes |

Attempt 1 was run on the schematic only: its settling was fast and V_B2 was no longer kicked, but it undid the fix of review HB3. Attempts 2 and 3 were drawn with one V_B2 capacitor, because the layout's list of bias devices missed the second, which LVS found; attempt 3 also took PHBB from PHB, which would have let the B_in sink drains collapse for a stage at every hold edge (review HB1), and attempt 4 corrects both. Between attempts 2 and 3 THD moved from -65.07, -62.99 and -66.13 dBc to -65.09, -63.03 and -66.17 dBc, the feedthrough from -60.85, -57.37 and -64.08 dB to -60.55, -57.04 and -63.79 dB, and the supply from 2.634, 2.576 and 2.704 mA to 2.732, 2.675 and 2.802 mA at tt, ss_hot and ff_cold.

The other rows on the extraction, before the repair (`signoff run` at commit 91b69cd) and after it (`signoff run` at commit 6de7e84), at tt / ss_hot / ff_cold:

| Row | Before | After |
|---|---|---|
| thd | -64.63 / -62.66 / -65.55 dBc | -64.98 / -62.98 / -65.93 dBc |
| sfdr_low (stretch) | 64.63 / 62.67 / 65.55 dB | 64.98 / 62.99 / 65.93 dB |
| feedthrough | -60.44 / -57.00 / -63.60 dB | -60.10 / -56.65 / -63.28 dB |
| pedestal, mean - 3 sigma to mean + 3 sigma | -2.34 to 3.16 / -2.42 to 2.90 / -2.20 to 3.41 mV | -2.95 to 3.32 / -2.99 to 3.17 / -2.91 to 3.49 mV |
| supply | 2.641 / 2.581 / 2.714 mA | 2.739 / 2.682 / 2.811 mA |
| hd3_model (tt) | -1.93 dB | -1.92 dB |

The supply rose by about 0.1 mA, the doubled V_B1 buffer, and leaves 0.19 mA under the 3 mA row at ff_cold. The feedthrough lost 0.3 dB at every corner and keeps 1.65 dB at ss_hot. The spread of the pedestal grew from a sigma of about 0.9 mV to about 1.05 mV while its mean fell to +0.18, +0.09 and +0.29 mV, and its worst end went from 3.41 to 3.49 mV against 5 mV.

After the repair (attempt 4), at ss_hot:

| Run | PHA | PHB | M in band | N in band | Reference settled | Step settled | Residue | V_B1 sag | Output common mode at reference settled | Band over common mode | V_B2 at hold edge |
|---|---|---|---|---|---|---|---|---|---|---|---|
| schematic | 0.27 ns | 0.72 ns | 1.75 ns | 1.60 ns | 2.47 ns | 2.54 ns | 0.26 mV | -229 mV | -33.5 mV | 3.98 % | -13.9 mV |
| extraction | 0.44 ns | 1.02 ns | 2.31 ns | 1.90 ns | 3.17 ns | 3.25 ns | 0.25 mV | -231 mV | -35.1 mV | 3.71 % | -13.7 mV |

At tt the extraction reads PHB at 0.74 ns, the reference at 2.35 ns and the step at 2.40 ns, and at ff_cold 0.58, 1.88 and 1.90 ns (schematic 0.53, 1.85 and 1.89 ns at tt, 0.41, 1.47 and 1.50 ns at ff_cold). These are `bin/lamhold split` on the schematic of commit 6de7e84 and on the extraction of its `signoff run`. PHB now crosses mid-rail 2.1 ns earlier on the extraction at ss_hot, and extraction adds 0.3 ns to it where it added 1.1 ns. With its buffer doubled, V_B1 sags less and is 38 mV off when the reference enters the band, half the 77 mV of before, so the ratio of the band to the common mode at that time is no longer the 2 % conversion: the move of M and N now sets the time as much as V_B1's tail does. With two V_B2 capacitors V_B2 is 14 mV low at the hold edge, and the residue is 0.25 mV, a fifth of the band. The capacitance at the hold nodes on the extraction: M 152.0 fF (56.2 fF to N), N 103.6 fF, OUT 77.3 fF. Less the coupling of M to N these lie within 5 fF of the allowances, and within 1 fF of the figures before the repair.

The prediction follows the split. `predict` adds the time from the CLK edge to S1 closing, read from the clocked run `swing.sp` at the corner, B_out's settling into the load, its junction and 80 fF on OUT, and V_B1's tail. The tail takes the charge that both M nodes draw from V_B1 (each M moving from its acquisition level to V_B1 with its junctions, 100 fF and C_H in series with N plus 50 fF), the decoupling capacitor and both M on the line, the conductance gm + gmbs of XB1 from the level bench in hold, and the difference of the channels' gains from N to OUT at +FS times C_H/(C_H + C_N) as the conversion, and takes C/g ln(conversion x sag / band) for the time, or none where the differential error starts inside the band. The three parts are added, because the split shows them one after another: the tail is what is left when M and N are in their bands. The acquisition's residue is left out, because it is now a fifth of the band.


### Feedthrough

CLK starts high, falls once at 5 ns and stays low, while the inputs carry a full-scale 24 MHz sine. The record starts 30 ns after the hold edge, where V_B1 and the outputs have settled at ss_hot, and spans four periods of the tone (166.7 ns). The post script (`lamhold/feedthrough.tcl`) resamples the record onto 256 points a period and fits the offset, the droop, and the tone with its harmonics up to the eighth, all together, by least squares. A line fitted first would take 3.8 % of a sine-phase tone over four periods (0.34 dB), which is why the line goes into the same fit. The input tone is found the same way and must be clean to 1 %. A record that is not a whole number of periods is refused. The deck prints a second figure of its own from the means of the first and last period and the quadrature integrals, which agrees within 0.05 dB.

| Corner | Schematic | Extraction | Predicted | Droop removed, extraction |
|---|---|---|---|---|
| tt | -66.27 dB | -60.59 dB | -67.28 dB | +0.41 mV/us |
| ss_hot | -62.03 dB | -57.03 dB | -58.34 dB | +0.83 mV/us |
| ff_cold | -70.28 dB | -64.01 dB | -71.86 dB | -0.41 mV/us |

The extraction figures are `signoff run` at commit 9cc4ec9 and the schematic figures `signoff sim --schematic` on the deck of commit 510f57b, both on the sizes of commit cc27ae8. The row is met at every corner, with 2.0 dB to spare at ss_hot. The extraction is 5 to 6 dB worse than the schematic (review RV2). The prediction is within its 3 dB band at tt and 3.7 dB pessimistic at ss_hot, a listed miss. The review's figures are 0.07 to 0.17 dB more negative than ours. A line fitted first, or no droop taken out, brackets them, so we take the difference to be the estimator.

Since the floorplan repair the extraction reads -64.88, -60.64 and -68.95 dB, within 1.0 dB of the schematic at ss_hot (section The floorplan repair on the extraction).

### Pedestal

Both inputs sit at the common mode and CLK runs at 50 MS/s from an acquisition at the operating point. The deck reads the differential output 0.1 ns before each of the hold edges at 10, 30, 50 and 70 ns and 5 ns after it, and prints the mean of the four steps. The first edge, which follows the operating point, reads 0.2 to 0.3 mV more negative than the later ones. The transient runs with 50 ps steps, which reads within 10 uV of 5 ps steps at reltol 1e-5 on the extraction in about 3 s a run. `signoff` draws the kit's mismatch with seeds 1 to 40 at each corner. On the schematic our runner does the same with the kit's `_mm` sections and `.option seed`, and at ff_cold with seed 7 it reads signoff's extraction exactly as signoff's own sample 7 does.

| Corner | Schematic, mean and 3 sigma | Extraction without mismatch | Extraction, mean and 3 sigma | Row, mean - 3 sigma to mean + 3 sigma | Predicted 3 sigma |
|---|---|---|---|---|---|
| tt | -0.13, 2.55 mV | -1.25 mV | -1.22, 2.67 mV | -3.89 to 1.45 mV | 3.25 mV |
| ss_hot | -0.14, 2.47 mV | -0.97 mV | -0.97, 2.63 mV | -3.59 to 1.66 mV | 3.18 mV |
| ff_cold | -0.14, 2.62 mV | -1.98 mV | -1.94, 2.72 mV | -4.67 to 0.78 mV | 3.29 mV |

The extraction figures are `signoff run` at commit 9cc4ec9, the schematic figures our runner with seeds 1 to 40 on the deck of commit 276bb2f, and the predictions `bin/lamhold predict`, all on the sizes of commit cc27ae8. The row is met at every corner, with 0.33 mV to spare at ff_cold. The extraction moves the mean by -1 to -2 mV against the schematic, which is the difference between the channels that review RV2 found, while the spread hardly changes. The prediction is within its 50 % band at tt. The review's extracted means are 0.14 to 0.44 mV more negative than ours. On the extraction the output is still drifting 5 ns after the edge, by another -0.18 to -0.32 mV up to 9.9 ns, so a later reading is the likely cause.

Since the floorplan repair the pedestal without mismatch is zero on the extraction as on the schematic, and the 40-sample means are -0.031, -0.025 and -0.034 mV (section The floorplan repair on the extraction).

### THD

The inputs carry a full-scale sine of 5 cycles in 51 samples at 50 MS/s, which is 4.902 MHz, and CLK is the clock of the pedestal bench, so the hold edges fall at 10.05 ns plus whole periods. After a warm-up of 20 periods the deck writes the wave of two records of 51 hold phases each, from 405 ns to 2440.5 ns. The post script (`lamhold/thd.tcl`) finds the edges from the midpoint of CLK and reads the differential output 0.5 ns before each acquisition edge, one sample a hold phase, by linear interpolation. It refuses a wave that does not hold exactly 102 whole hold phases 20 ns apart, that starts inside the warm-up, or whose sample would fall outside a hold phase. The input, read at the hold edges, must show no bin but the tone above -90 dBc, which a tone off the coherent frequency or rate fails at once. The picked samples go to `thd_samples.txt` in the run folder.

`lamhold/dft.tcl` takes the amplitude of every bin by a direct DFT of the 51 samples, with no window. Because 5 and 51 share no factor, every sample sees its own phase of the tone, and harmonics 2 to 9 fold onto bins of their own.

| Harmonic | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|
| Bin | 10 | 15 | 20 | 25 | 21 | 16 | 11 | 6 |

THD is the power of these eight bins over that of the tone, and SFDR the tone over the largest other bin except DC. A record whose length and cycles share a factor, or in which a harmonic folds onto DC, the tone or another harmonic, is refused. The printed figures come from the second record, and the first proves the steady state. When THD or HD3 moves by more than 0.1 dB from the first record to the second, the post script fails and prints its figures on stderr only, so that none of them is judged.

The block of this change, with NOUT on its own diode and the lanes of the layout section, gives the following. HD3 sets both THD and SFDR at every corner (bin 15), so the two columns differ only in sign. The predicted THD is `bin/lamhold predict` with the followers (see the section on predictions).

| Corner | Extraction, THD / HD3 / HD2 | Extraction, SFDR | Schematic, THD / HD2 | Predicted THD | THD / HD3 moved from the first record, extraction | Extraction, run time |
|---|---|---|---|---|---|---|
| tt | -64.63 / -64.63 / -119.4 | 64.63 | -64.66 / -119.8 | -63.90 | -0.024 / -0.024 dB | 83 s |
| ss_hot | -62.66 / -62.67 / -130.3 | 62.67 | -62.63 / -120.3 | -62.01 | +0.002 / +0.002 dB | 73 s |
| ff_cold | -65.55 / -65.55 / -117.7 | 65.55 | -65.67 / -120.0 | -65.01 | -0.010 / -0.009 dB | 84 s |

The extraction figures are `signoff run` at commit 91b69cd on two processors, the schematic figures `signoff sim ... thd --schematic` on the same commit, all in dBc and dB. The thd row is met at every corner, with 2.7 dB to spare at ss_hot, while the stretch row on SFDR (66 dB) is missed at every corner by 0.4 to 3.3 dB. The prediction is 0.6 to 0.7 dB pessimistic against the extraction, inside its 3 dB band. The sizer's eq. 7 alone gives -90.9 dBc at tt (`doc/sizing.md`), so the followers, not the sampling core, set the THD (review RV3).

Before the diode and the lanes, at commit bf13b8f, the same bench read -64.67, -62.66 and -65.63 dBc on the extraction with HD2 at -91.4, -85.8 and -91.9 dBc, against -125.8, -112.6 and -122.9 dBc on the schematic. The extraction raised HD2 by 27 to 34 dB, from the channel difference that review RV2 found. With the channels alike in the routing, HD2 on the extraction is as low as on the schematic, and THD is unchanged, because HD3 sets it. The extracted runs then took 107 to 132 s with three other simulations beside them, and `.ci/run` on two processors took 1646 s at commit 8d360d9.

The two records agree within 0.03 dB on the schematic and the extraction at every corner. They did so on the older circuit as well, with NOUT's 0.6 us recovery, once 20 periods had passed. The check does see the start-up. With the records moved to the first hold edge, THD moved by 0.10 dB and HD3 by 0.24 dB at ss_hot on the schematic of commit bf13b8f, and after a warm-up of 5 periods both stayed within 0.03 dB. Note that the check compares THD and HD3 alone, and a drift of the tone or the offset passes it. NOUT itself now settles within two periods of start-up (see the section on bias lines).

The deck runs at reltol 1e-4 with 200 ps steps. On the extraction THD lies within 0.014, 0.001 and 0.002 dB of runs at reltol 1e-5 with 10 ps steps at tt, ss_hot and ff_cold, and 50 ps steps come no closer and take a quarter longer. The wave is written with 15 digits, because the default 9 do not tell apart the shortest steps after a clock edge, and a reference run at ff_cold wrote two rows with the same time. `tests/dft.test` checks the DFT on records of known content, the picking on stand-in waves, the whole chain on a stand-in with a known cubic (`tests/cases/thd_stub.sp`) and the bench on the schematic at tt, where the first sample of the second record matches the deck's own `meas` within 1 uV. `tests/independent/dft.py` computes every printed figure again with `numpy.fft` on the samples of the schematic at tt and on a synthetic record, and agrees within 0.01 dB.

## Noise

The sndr row counts kT/C noise, and a held sample carries two kinds of it. One is the charge that S2 leaves on N when it opens, which stays on the sample for the whole hold. The other is the noise of the held output during the hold, from B_out, its sink and the lines that S1 and the bias tie to the channel. `bin/lamhold noise`, which `make` runs, measures both with .noise on the schematic at tt, ss_hot and ff_cold and writes one file a corner, `build/noise/CORNER.spice`, for the sndr bench to read. The noise row then holds sqrt(kT/C_N) on the extraction at every corner under `signoff run`.

### Sampled noise

When S2 opens, the charge on the N island is C_H (v_N - v_M) + C_P v_N, and in hold it sits on C_H + C_P with M held by S1. The run therefore integrates v_N - k v_M with k = C_H/(C_H + C_P), written as a behavioural source. The noise of v_N alone is not what is sampled, because M is driven through B_in's 1/gm and is no AC ground (second review, case 1, and `tests/noise.test` cases 1 and 2 on resistors). C_H and C_P are read first in acquisition by a one-frequency .ac at 1 MHz. N is driven through 1 F from an AC source, V_B2 is tied to AC ground through 1 F so the clamp only adds a real part, and a second AC source carries M along with N for C_P alone. C_H reads 1081.2, 1215.4 and 954.4 fF at tt, ss_hot and ff_cold, the MIM density of each capacitor corner, and C_P 44.0, 43.6 and 44.2 fF.

The .noise runs from 100 kHz to 100 GHz with INP as the input source. Below 100 kHz, the bin spacing of a 500-sample record at 50 MS/s, the noise only moves a record's DC bin, and every pole of the block lies far below the top. The output is v(qp) - v(qn), and ngspice's per-device totals (`sqrnoise` with a summary point) split it into each channel's own devices and the shared bias and phases. Each channel's file figure is its own part plus half the shared part, and the input figure divides it by the channel's acquisition gain from the input to v_N - k v_M at 1 MHz. The shared part cancels between the channels, to 0.004 uV at tt. kt_ratio is the differential figure over sqrt(kT/C_total) of both channels, and `bin/lamhold noise` writes no file unless it lies within 10 % of 1.

The kit gives a fully-on nfet_g5v0d10v5 too little thermal noise, and a negative density in some places. The RC deck of the design equations with the nfet in place of the pfet (`tests/cases/rc_nfet.sp`, gate at VDD, source at 1.5 V) reads 0.82, 0.88 and 0.18 of kT/C at tt, ss_hot and ff_cold, against 0.92 for the pfet, and `tests/noise.test` case 12 holds it under 0.9 at ff_cold. In the block the sink switch XSW, a fully-on nfet in acquisition, gives a negative total at ff_cold. With the whole transmission gate the sampled run read kt_ratio 1.002, 1.020 and 0.852, and at ff_cold 190 uV^2 of negative contributions, 4.2 % of the total. The noise runs therefore use a copy of the netlist with S2's nfet half left out, as the deck's title comment says, and a run fails when its negative contributions exceed 1 % of its total. With the pfet half alone only XSW stays negative, at 14 uV^2 (0.23 %) at ff_cold.

| Corner | C_H + C_P | Gain to the sample | Sampled, differential | kt_ratio | Each input | Negative part |
|---|---|---|---|---|---|---|
| tt | 1125.2 fF | -0.809 | 83.45 uV | 0.972 | 72.92 uV | 0.000 uV^2 |
| ss_hot | 1259.0 fF | -0.800 | 90.85 uV | 0.972 | 80.30 uV | 0.000 uV^2 |
| ff_cold | 998.6 fF | -0.817 | 77.77 uV | 0.969 | 67.35 uV | -14.1 uV^2 |

These are `bin/lamhold noise` at commit e924476. S2's pfet half gives 83 to 84 % of the sampled power and B_in 12 to 13 %, two thirds to four fifths of it flicker noise. From 1 kHz the same runs read 84.91, 92.35 and 79.14 uV, kt_ratio 0.989, 0.988 and 0.986. The 3 % shortfall against kT/C is the pfet's own, which the RC deck shows at 8 %, less what B_in and the sink add.

### Hold noise

The hold run holds CLK low, so S1 ties M to V_B1 and S2 is open. S2 then leaves N without a DC level, so each N is tied to its hold level at zero input (from the levels run of the capacitance fit) through 100 Mohm with `noisy=0`, whose pole lies near 1.4 kHz. The run fails if N sits more than 1 mV off that level. With 1 Gohm, leakage moved N by 3.5 mV at ss_hot. The .noise is taken at OUTP - OUTN over the same band, because a held sample is one instant of the output and sees every frequency up to the output pole. Each output's file figure is its channel's own part plus half the shared part.

| Corner | OUTP - OUTN | Each output | B_out and its sink |
|---|---|---|---|
| tt | 181.94 uV | 128.65 uV | 94.8 % |
| ss_hot | 207.98 uV | 147.07 uV | 94.0 % |
| ff_cold | 161.60 uV | 114.27 uV | 95.8 % |

These are the same runs at commit e924476. S1 gives most of the rest. V_B1 and V_B2 reach both outputs alike, so they cancel in the difference. A hold deck with OUTP alone as its output read 153.9 uV at tt, where the shared bias adds 30 % of the power. `tests/noise.test` case 9 holds the channel noise of B_out and its sink at OUTP against kT (2/3) gm/(g_out C) by hand, with g_out and the load (0.5 pF and the two junctions) from the operating point, within 30 %. It reads 108.8 against 93.2 uV at tt. The kit's model gives the long sink (2.5 um) a channel noise 1.76 times the long-channel figure, and B_out 1.08 times. From 1 kHz the hold figure rises to 185.92, 211.57 and 166.04 uV, by B_out's flicker noise.

The hold noise is about twice the sampled noise, so B_out and its sink, not C_H, set the noise of the held samples.

### Noise row

The project keeps one [[spec]] row of its own in `signoff/sha.toml`, judged at every corner on the extraction: vn_uv = sqrt(kT/C_N) of the worse channel, with C_N the whole capacitance at N in hold at its zero-input level, read by the fit's one-frequency .ac on `$SIGNOFF_NETLIST` at the corner's temperature (`bin/lamhold noise_row`, the `noise` bench). It does not use .noise, because a bench cannot swap S2 in the extracted netlist (review LM3). A [[goal]] could not hold it, because `signoff` runs a bench only for a row that names it and a goal reads one recorded figure (review RV15). Its maximum is the sizer's noise allotment for the sndr row, 320.6 uV at N (`doc/sizing.md`, the rule of C_H), and `tests/noise.test` case 11 holds the two equal.

| Corner | Noise row, signoff | C_N, signoff | Noise row, make extract | Predicted kt_uv | Before the MIM corner |
|---|---|---|---|---|---|
| tt | 58.80 uV | 1198.8 fF | 58.80 uV | 60.86 uV | 60.86 uV |
| ss_hot | 64.20 uV | 1333.8 fF | 64.20 uV | 66.22 uV | 70.07 uV |
| ff_cold | 54.82 uV | 1071.3 fF | 54.82 uV | 56.98 uV | 53.65 uV |

The signoff column is `signoff run signoff/sha.toml` at commit e924476, which met the row at every corner with 256 uV to spare. The make extract column is `tests/noise.test` case 10 on the same commit, which holds `lamhold predict` within the 10 % band of kt_uv. `predict` used to take C_H at the nominal MIM density at every corner, which put ss_hot 9.1 % high. It now takes the density of the corner's capacitor corner (`parameters_cap_high.spice` and `parameters_cap_low.spice` of the kit), and all three lie 3 to 4 % high, the routes at N that the extraction adds. `tests/noise.test` cases 5.4 and 5.5 run the same code on the stand-in of the fit, 540 and 530 fF at N, and read the hand figure of 88.425 uV from the smaller, in either order.

### The quartered hold capacitor

`tests/faults/hold_cap_quarter.patch` reads C_H at a quarter of its capacitance as the block is built, 11.475 um square against 23.1 um, so the netlist and the layout follow and the sizes stay as they are (`tests/faults.test` case 2.1). A copy of commit e924476 with the patch applied ran `signoff run signoff/sha.toml --only drc,lvs,pex,spec`:

| Figure | Clean | C_H / 4 |
|---|---|---|
| hd3_model error, tt | -1.35 dB (met) | -4.66 dB (fails) |
| HD3 measured / eq. 7, tt | -92.86 / -91.50 dB | -86.47 / -81.82 dB |
| error with C_H + C0 kept (eq. 5) | +0.20 dB | +0.94 dB |
| noise row, tt / ss_hot / ff_cold | 58.80 / 64.20 / 54.82 uV | 108.55 / 118.92 / 100.73 uV |
| thd, worst | -62.81 dBc | -62.50 dBc |
| pedestal, mean - 3 sigma to mean + 3 sigma, worst | -3.24 to 3.17 mV | -1.87 to 2.07 mV |
| feedthrough, worst | -60.64 dB | -61.92 dB |
| settling, worst | 3.25 ns | 3.23 ns |
| supply, worst | 2.817 mA | 2.808 mA |
| sndr, tt / ss_hot / ff_cold | 62.62 / 62.02 / 64.00 dB | 61.67 / 59.41 / 62.26 dB |
| SFDR at 24 MHz, tt / ss_hot / ff_cold | 65.74 / 63.57 / 65.88 dB | 63.65 / 61.23 / 64.39 dB |

The sndr rows came later, from a copy of commit ab0472a with the patch applied, built with `make -o build/sha/sizes.tcl netlist layout noise benches`, so that its noise files are those of the smaller C_H, and run with `signoff sim signoff/sha.toml sndr` at each corner. The clean column of those two rows is `signoff run` at commit 7577ed0. Each input's sampled noise rises from 72.92 to 147.50 uV at tt, the SNR falls by 2.5 dB and the twin's HD3 rises by 2.1 dB, and the sndr row keeps 3.4 dB at ss_hot. Only hd3_model fails, so the fault's entry names `spec:hd3_model`, and the faults check of `signoff run` catches it. Eq. 7 drops (1 + C0/C_H)^3, 1.6 dB at the sized C_H and 5.6 dB at a quarter of it with C0 at 69 fF, and with that factor kept the error stays under 1 dB. The noise row keeps a wide margin at C_H/4, as review BU4 foresaw. The pedestal even improves, because less of B_in's offset reaches the output through the smaller hold gain.

## SNDR

The sndr row asks for 56 dB of held samples at 24 MHz with their noise. `benches/sndr.sch` is the thd bench moved to 12 cycles in 25 samples at 50 MS/s (24.0 MHz), with the noise of the noise runs put in outside `sha`, so that the extraction takes the block's place. `bin/lamhold sndr` is the signoff command bench that runs it. At the corner that `signoff` names it reads `build/noise/CORNER.spice` and writes the amplitudes into a parameter line of the deck, which carries no figure of its own. It then runs the deck on `$SIGNOFF_NETLIST` and reads the held samples of the wave. A deck bench could not take them: `signoff` gives a deck the corner's models, supply and temperature, but not its name.

### The noise sources

Each input sees its ideal sine through a controlled source that adds the noise of a trnoise source. Its amplitude is the channel's sampled noise referred to that input (72.92 uV at tt). Each output is read behind a second controlled source that adds the channel's hold noise (128.65 uV at tt), so the load and the block see no source of the bench's noise. The four sources are independent, as the file's split into each channel's own part and half the shared part asks (section Noise).

trnoise draws a value every update interval and joins the draws by straight lines. Its interval is 10 ns, so that a point falls on the middle of every clock edge. S2 therefore samples one independent value each period at the input, which acquisition follows well within the 10 ns before the hold edge (3.2 to 3.8 ns predicted, `doc/sizing.md`). Each held sample is read 0.5 ns before the acquisition edge, 9.5 ns past the last point, where the line holds sqrt(0.95^2 + 0.05^2) = 0.9513 of the rms. The output sources are raised by 1/0.9513 for that, and `tests/sndr.test` case 1.4 checks on trnoise itself that the value 9.5 ns past a point is 0.05 of that point and 0.95 of the next. The interval adds no time steps of its own, since the clock edges already break the steps there. The clock is that of the thd bench 50 ps early: with the points on the corners of the edges, ngspice stopped at the second hold edge with its time step too small, on the floating-point difference between 3 x 10 ns and 10 ns + 20 ns.

### Records and the steady state

After the thd bench's warm-up of 20 periods come two records without noise, the twin, and then two with it. A gate source switches the noise on 0.2 ns before the acquisition edge that opens the first record with noise, after the last sample of the twin. The input's purity is read at the ideal sources, ahead of the noise, against the thd bench's -90 dBc in every record (review RV14). The figures are:
- sndr_db, the tone over every other bin but DC, from the power of each bin averaged over the two records with noise, and enob, (SNDR - 1.76)/6.02;
- thd_dbc, hd3_dbc and sfdr_db from the twin's two records averaged. Noise of about 200 uV rms in a 25-sample record puts each bin near -80 dBc, which moves HD3 by 1 to 3 dB from run to run. The same figures of the records with noise are printed as thd_noisy_dbc and sfdr_noisy_db;
- noise_uv, the rms over the 50 samples with noise of each sample less its twin, the noise power of the held samples, and snr_db, the tone over it;
- noise_expected_uv, what the noise file asks for at the bench's own held gain, and noise_ratio, the one over the other. The ratio is a random draw and is printed only.

The thd bench's stationarity check cannot be borrowed as it is (review RV14). With the noise on, HD3 moves by about 1 dB from one record to the next. Without it, ngspice's own steps leave the twin's two records 0.05 to 35 uV rms apart on the extraction, since a 24 MHz input moves fast at the sampling instant, and that moves the twin's HD3 by up to 0.14 dB between them. So the steady state is proven on the tone and on the twin as a whole. The tone of every record must lie within 0.01 dB and 1 mrad of the twin's last, about ten times the spread that the noise leaves in a record's tone bin (0.0009 dB and 0.1 mrad at ss_hot). The twin's two records may differ by no more than 5 % of the power of noise and distortion that the SNDR counts, which moves the SNDR by 0.2 dB at most. A run that fails either check prints its figures on stderr only, and a record whose tone stands less than 20 dB above the rest is refused as one without a tone.

On the netlist of `make extract`, the same deck at reltol 1e-5 read the twin's two records 2.74 and 0.63 uV apart at tt and ff_cold, against 8.73 and 22.84 uV at reltol 1e-4, and took 170 s against 100 s. Steps of 50 ps took 156 s and left 6.84 and 12.70 uV. The bench keeps the thd bench's reltol 1e-4 and 200 ps steps, since the scatter adds at most 2 % to the noise power that the SNDR counts. The DFT leaves the noise of DC and of the tone's bin out of the SNDR, 3 of 25 parts. Where noise sets the SNDR that would read up to 0.56 dB high. Here it is 28 to 40 % of the power that the SNDR counts, so the error is about 0.2 dB at most. snr_db counts all of the noise.

### Figures

| Corner | SNDR | ENOB | SNR | Held noise, bench / noise runs | Twin THD / HD3 | Twin SFDR | With noise, THD / SFDR | Predicted SNDR | Run time, sndr / thd |
|---|---|---|---|---|---|---|---|---|---|
| tt | 62.62 dB | 10.11 | 68.11 dB | 188.65 / 194.93 uV | -65.64 / -65.74 dBc | 65.74 dB | -62.85 dBc / 63.71 dB | 63.1 dB | 80 / 77 s |
| ss_hot | 62.02 dB | 10.01 | 65.95 dB | 232.70 / 220.81 uV | -63.37 / -63.57 dBc | 63.57 dB | -62.36 dBc / 63.46 dB | 61.3 dB | 75 / 69 s |
| ff_cold | 64.00 dB | 10.34 | 68.72 dB | 180.93 / 174.74 uV | -65.83 / -65.88 dBc | 65.88 dB | -64.36 dBc / 65.53 dB | 64.2 dB | 86 / 73 s |

The bench figures are `signoff run signoff/sha.toml` at commit 7577ed0 on two processors, where the sndr row is met at every corner with 6.0 dB to spare at ss_hot and the run ends in SIGNOFF PASS. The predicted SNDR is `doc/sizing.md` of the same commit. The run times are `signoff sim signoff/sha.toml sndr` and `signoff sim signoff/sha.toml thd` at each corner on the tree of that commit, three runs side by side on a processor each. The sndr bench takes 120 periods to the thd bench's 122, and costs 4 to 18 % more, for its four extra sources and its gate. HD3 sets the twin's THD and SFDR at every corner (bin 11), as it does at 4.9 MHz (section THD). The THD at 24 MHz is 0.2 to 0.9 dB lower than the thd row's figures at 4.9 MHz, and at ss_hot -63.4 dBc, against the -63.0 dBc that review HB6 read with the sample 0.3 ns before the end of the hold. The held noise lies within 6 % of what the noise runs ask for. The hold noise of the outputs is 85 to 89 % of its power, so B_out and its sink, not C_H, bound the SNR.

Five runs of `signoff sim signoff/sha.toml sndr --corner ss_hot` on the extraction, on the tree of commit 7577ed0 before the snr_db mend below, read 62.56, 60.94, 61.54, 62.03 and 62.16 dB. Their mean is 61.85 dB, their standard deviation 0.63 dB, and the least and the greatest lie 1.62 dB apart. Three more runs at ss_hot read 61.34, 60.62 and 62.02 dB, the last of them the table's. The row's margin at the least of the eight, 4.62 dB, is nearly three times the spread of the five. The twin's figures repeat to the last digit from run to run at ss_hot, where the twin's two records lie 0.05 uV apart, and the SNDR moves only with the draw of the noise.

The sfdr_high stretch row (66 dB) is missed at every corner by the twin's HD3, the followers' third harmonic that also sets sfdr_low (section THD), and `lamhold:stretch:sfdr_high` keeps the figures. `lamhold predict` now gives sndr_db: the full-scale tone at the held output over its thd_dbc and the output noise. The noise is kT/C at N of each channel through B_out's gain, plus kT (2/3) gm/(g_out C) of B_out and its sink at each output. At tt it reads 63.1 dB against 63.93, 62.91 and 62.36 dB from three runs of the bench on the schematic, and 62.6 dB on the extraction, inside its 3 dB band. The noise part alone, 143.2 uV at tt, lies 27 % under the 195.4 uV that the noise runs ask for, because the hand figure leaves out every device of the hold noise but B_out and its sink, and takes the long-channel 2/3 for both. The THD part lies 1.7 dB over the twin's -65.6 dBc, and the two errors nearly cancel. `tests/sndr.test` case 7.2 holds the SNDR within the band on the schematic at tt, and case 7.3 the noise within 35 %.

`tests/sndr.test` checks the analysis on records of known content, the steady state just inside and just past each tolerance, and the bench on a stand-in with a known cubic (`tests/cases/thd_stub.sp`). Without noise that stand-in reads its hand SNDR of 59.957 dB. With the trnoise sources swapped for trrandom sources of the same amplitude, which repeat under a seed, it reads the inputs' noise at sqrt(2) x 0.66 x 200 uV and the outputs' at sqrt(2) x 150/0.9513 uV within 30 % at seeds 1, 2 and 3, and twice either amplitude falls outside that band at all three seeds. `tests/independent/sndr.py` computes every printed figure of the schematic's samples at tt again with `numpy.fft` and agrees within 0.01 dB. It found that snr_db had taken the twin's tone in place of the tone of the records with noise, 0.0004 dB apart, which is mended.

## The pfet channel

The pfet channel is the alternative that the sizer weighs against the nfet channel (review OR4). A sizes file selects it with `polarity pfet`, and `tests/cases/sha_pfet.sizes.tcl` holds its starting sizes, set from the hand sizes above with the same currents. Its cells keep the instance names and size keys of the nfet channel, so only the device types and the pins change.

| Element | nfet channel | pfet channel |
|---|---|---|
| B_in, B_out | nfet followers, bodies on VSS | pfet followers, each in its own n-well with the body on its source |
| B_in current | XSINK to VSS through XSW, steered to V_X by XST in hold | XSINK from VDD through XSW, steered to V_X by XST in hold, all three pfets |
| S1 | pfet on PHB, pulls M up to V_B1 | nfet on PHBB, pulls M down to V_B1 |
| V_B1 | nfet follower XB1, gate on VDD | pfet follower XB1, gate on VSS, fed by XB1SINK from the pfet line PB |
| V_X | nfet follower on V_B1 | pfet follower on V_B1 |
| V_B2 | pfet follower on a ladder tap near VDD/6, sinks the reset charge | nfet follower on a tap at about 0.87 VDD (XRTOP 6 um, XRBOT 40 um), sources it |
| output sinks | nfet, NOUT from XOREF, fed from the pfet mirror | pfet, NOUT from a pfet XOREF, fed from IBIAS by an nfet XOSRC |
| XNC | to PHB | to PHBB, because the outputs fall at the hold edge |
| XDCBIAS | IBIAS to VSS | PB to VDD |

The top cell wires the bias by its port names, so PHBB reaches the pfet bias where PHB reaches the nfet bias. S2 is the same transmission gate in both channels. The phase generator is shared, and it sets one difference in timing. PHBB changes before PHB at both edges, so the pfet switches of the B_in source break before they make at the hold edge, where the nfet channel's switches make first. The sample is taken before either moves, so only the source's drain and NSW see the gap. The layout draws the nfet channel only and refuses a pfet sizes file.

### Levels

The pfet followers have no body effect, so V_M = V_in + |V_GS| and the input common mode is 0.95 V. The input then sits about as far from VSS as the nfet channel's sits from a 3.0 V supply. The step from the extreme V_M to V_B1 at the hold edge is larger, though, 1.42 V at ss_cold_3v0 against 1.27 V in the nfet channel (`levels_pfet.sp` at commit c19493d, `levels.sp` at commit 367cf42), mostly because the pfet B_in passes more of the input swing to M. N falls that much further in hold. V_B2 is therefore squeezed between the lowest N in hold (check 3e) and the headroom of the B_out source in acquisition (check 3b), and the ladder tap, the width of B_out (200 um) and the common mode were chosen to balance the two at ss_cold_3v0.

`bin/lamhold levels tests/cases/sha_pfet.sizes.tcl` runs `benches/levels_pfet.sp` and writes `doc/levels_pfet.md`. The checks are those of the nfet channel. `lamhold::levels::mirror` turns the pfet channel's figures into the nfet channel's picture before they are judged, every node voltage v to VDD - v with the run's own VDD, +FS and -FS swapped, and the two halves of S2 swapped. ngspice gives every figure of the kit's BSIM4 devices times the device type, so the device figures keep their values. In `tests/cases/signs.sp` at tt the pfet follower has a node V_GS of -1.114 V, and ngspice reports vgs = +1.113 V, vth = +0.934 V, vdsat = +0.166 V and id = +100 uA (`tests/levels.test` case 10.1, commit 3c8cf05). The least margins, from `levels_pfet.sp` at commit c19493d, are:

| Check | Least margin | Corner |
|---|---|---|
| 1b B_in source in saturation | 123 mV | ss_cold_3v0 |
| 2a V_M,min - V_B1 against B_in's hold threshold | 251 mV | ss_hot |
| 2b B_in current into M in hold | 2.88 uA under its limit | ss_hot |
| 3b B_out source in saturation | 240 mV | ss_cold_3v0 |
| 3e N above VSS | 78.6 mV | ss_cold_3v0 |
| 4a S1 overdrive | 362 mV over 200 mV | ss_cold_3v0 |
| 4b S2 overdrive, better half | 197 mV over 200 mV | ff_cold_3v0 |
| 5a B_in W*L | 2.1 um2 over 117.9 um2 | all |
| 5b source pair sigma(dI/I) | 0.367 % against 0.5 % | ff_cold |
| 5c predicted 3 sigma pedestal | 4.04 mV against 5 mV | ss_hot |

Condition 6 is not judged for the pfet channel, because `benches/swing.sp` reads the nfet channel's devices and times S1 on PHB. The levels command says so, and it exits non-zero for the pfet channel until that bench has a pfet form.

### Pair mismatch of the pfet

`benches/pair_mismatch.sp` places 40 pfet pairs and 40 nfet pairs at W/L = 40/0.5 um, each device a diode at 100 uA, the pfets with their bodies on their sources. It reads the kit's `tt_mm` section at 27 C, fixes the seed (`setseed 1`), reads the deck again so that every instance draws its own mismatch, and prints the sigma of dV_GS of each type over its 40 pairs. It gives 3.70 mV for the pfet pair and 2.55 mV for the nfet pair (one thread, `tests/levels.test` case 11.15, commit 3c8cf05). The nfet figure of condition 5, 2.64 mV, came from another 40 samples, and both lie within the spread of 40 samples (about 11 %) of the kit's coefficients, which give 3.79 and 2.59 mV. Condition 5 takes 3.70 mV for the pfet channel, and check 5a asks for the B_in area at which the pfet pair matches as well as an nfet pair of 60 um2, 117.9 um2.

### Predictions

`bin/lamhold predict` follows the polarity of the sizes. The supply sum takes the V_B1 buffer from PB, the output sources from their diode XOREF, which IBIAS feeds through XOSRC, and the rest from IBIAS. The held gain takes no body effect in the pfet followers, and of the pfet B_out's gate only the overlap to its drain and (1 - A_out) of the rest load N, because its body follows OUT as well. The feedthrough adds the gate-body capacitance of the pfet B_in, whose body is M, averaged over depletion at the input peak and accumulation at the other end. Settling takes the pfet B_out's drain junction to its own well, which sits on OUT, and no gmbs. The fit of C(V) at N reads the pfet netlist unchanged, and eq. 7 holds for either direction of the hold step, because the cubic term of the held charge is odd.

| Figure | Channel | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| HD3 of eq. 7 (dBc) | nfet | -82.90 | -83.47 | -81.99 |
| | pfet | -84.70 | -79.28 | -88.41 |
| feedthrough_db | nfet | -65.76 | -55.86 | -70.48 |
| | pfet | -61.56 | -56.50 | -65.32 |
| pedestal_mv | nfet | 3.62 | 3.57 | 3.65 |
| | pfet | 4.01 | 4.04 | 3.95 |
| held_gain | pfet | -0.857 | -0.854 | -0.857 |
| supply_ma | pfet | 2.069 | 2.045 | 2.093 |
| settle_ns | pfet | 0.854 | 1.040 | 0.714 |
| acquisition_ns | pfet | 3.14 | 3.29 | 3.03 |

Both rows are `bin/lamhold predict` at commit 3c8cf05, on `specs/sha.sizes.tcl` and on `tests/cases/sha_pfet.sizes.tcl`. These runs predate the followers' term of the THD. The pfet channel's held gain is higher (-0.852 from `hold.sp` at +FS, tt, `tests/function.test` case 16), which raises its pedestal, and its N sits low in hold, near zero bias of the S2 nfet drain junction, which raises alpha2 at ss_hot. The supply bench gives 2.024 mA at tt against the 2.069 mA sum (`tests/supply.test` case 18).

Eq. 7 misses its 3 dB band on the pfet schematic at tt. `bin/lamhold hd3_model` on the netlist of `tests/cases/sha_pfet.sizes.tcl` (commit 3c8cf05) measures -87.77 dB against -84.70 dB, an error of -3.07 dB with the same sign, and eq. 5 with C_H + C0 kept comes within 0.05 dB. The pfet channel's c0 is 60.9 fF against 48.2 fF in the nfet schematic, of which the gate-drain overlap of its 200 um B_out alone is 38.8 fF.
