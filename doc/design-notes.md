# Design notes for sha

`sha` is the nfet channel of the plan, with starting sizes set from hand calculations. Each channel has an input follower B_in (XBIN) that drives node M during acquisition, a sink (XSINK) that reaches M through a switch (XSW) only while PHB is high, a pfet S1 (XS1) that pulls M to V_B1 in hold, the hold capacitor C_H (XCH, a 0.5 pF MIM with its bottom plate on M), the clamp S2 that holds N at V_B2 during acquisition, and an output follower B_out (XBOUT) with its sink (XOSINK). S2 is a transmission gate, an nfet XS2 on PHA beside a pfet XS2P on PHAB. The bias cell mirrors IBIAS into every sink and makes V_B1 and V_B2, and the phase cell makes PHA, PHAB and PHB from CLK.

The sizes are in `specs/sha.sizes.tcl`. The sizer will replace them, so every choice below is a starting point and not an optimum.

## Levels

The input common mode is 2.0 V, so each input swings from 1.5 V to 2.5 V at full scale. The bottom of that range is set by the sink of B_in, which must stay in saturation at the lowest V_M when cold at ss, and the top by S1, which must cut B_in off in hold.

V_B1 comes from an nfet follower (XB1) with its gate on VDD, so it sits one V_GS under the supply (2.09 V at tt, 1.83 V at ss_hot, 2.37 V at ff_cold). It sources the hold step charge of both channels, which is common mode, and a 1.25 pF MIM (XDCB1) holds it between steps. The sinks are off in hold, so the buffer carries only its own 100 uA.

V_B2 comes from a pfet follower (XB2) in its own n-well, body on source, whose gate is a tap of a poly ladder (XRTOP, XRBOT) at about a sixth of VDD. It sinks the reset charge at the start of each acquisition and sits at 1.67 V at tt. N rises in hold by C_H/(C_H + C_N) times the step V_B1 - V_M, to 2.31 V to 3.08 V at tt, so B_out runs from 0.61 V in acquisition up to 1.84 V.

Our first S2 was the nfet alone. At ss, -40 C and 3.0 V its gate drive of 3.0 V left it 54 mV below threshold at V_B2 = 1.77 V (about 36 kOhm on, against a 10 ns acquisition; `levels.sp` at ss_cold_3v0 on the sizes of commit b8175be, reported in the level report of commit b93e650), so the pfet half was added, which the plan allows. The same run put the sink pair at 0.551 % at ff_cold, so the mirror finger went from 20/2 um to 25/2.5 um. The pfet's drain is an n-well junction on VDD, so N must stay under VDD in hold. That margin is smallest at ss_cold_3v0, with N at 2.94 V against 3.0 V.

## Hand sizing

Currents follow from IBIAS = 50 uA and the finger count of each mirror over the reference's two, all with the same 25/2.5 um finger.

| Device | W/L (um), fingers | Current | Why |
|---|---|---|---|
| XBIN | 120/0.5, 8 | 300 uA in acquisition | W*L = 60 um2 for the pedestal budget (condition 5) |
| XSINK | 300/2.5, 12 | 300 uA | slews M at the start of acquisition; L = 2.5 um keeps the sink pair under 0.5 % |
| XSW | 40/0.5, 4 | | switches the sink at its drain, so the mirror's source stays on VSS |
| XS1 | 100/0.5, 10 | | about 150 Ohm at tt for feedthrough (review BU2) |
| XCH | 15.6 x 15.6 MIM | | 0.50 pF |
| XS2, XS2P | 10/0.5, 2 each | | clamp of N |
| XBOUT | 60/0.5, 6 | 400 uA | drives 0.5 pF |
| XOSINK | 400/2.5, 16 | 400 uA | |
| XB1, XB1SINK | 40/0.5, 4 and 100/2.5, 4 | 100 uA | V_B1 |
| XPDN, XPREF, XB2SRC, XB2 | 50/2.5, 2; 20/1, 2; 40/1, 4; 40/0.5, 4 | 50 and 100 uA | V_B2 |

The phase generator is a NAND and a NOR of CLK and CLK delayed by four inverters at L = 1 um. PHA (the S2 gates) is their AND, so it rises late and falls first, and its fall is the sampling instant. PHB (S1 and the sink switches) is their OR, so it rises first and falls late. The four inverters set both non-overlap gaps, so S1 is off before S2 closes and S2 is open before S1 pulls M up. PHAB is PHA through one inverter.

## Conditions 1 to 5

`bin/lamhold levels` runs `benches/levels.sp` on the schematic and writes `docs/levels.md`, which gives every margin with its run. Conditions 1, 3 and 4 are judged at ss and ff at -40 C and 125 C, at 3.0 V, and conditions 2 and 5 at tt, ss_hot and ff_cold. Every check is met with the sizes above. The least margins, all from `levels.sp` at commit bcfaf8f, are:

| Check | Least margin | Corner |
|---|---|---|
| 1b B_in sink in saturation | 263 mV | ss_cold_3v0 |
| 2a V_B1 - V_M,max against B_in's hold threshold | 457 mV | ss_hot |
| 2b B_in current into M in hold | 862 nA under its limit | ss_hot |
| 3b B_out sink in saturation | 281 mV | ss_hot |
| 3e N below VDD | 59 mV | ss_cold_3v0 |
| 4a S1 overdrive | 87 mV over 200 mV | ss_cold_3v0 |
| 4b S2 overdrive, better half | 143 mV over 200 mV | ff_cold_3v0 |
| 5a B_in W*L | 0 (exactly 60 um2) | all |
| 5b sink pair sigma(dI/I) | 0.444 % against 0.5 % | ff_cold |
| 5c predicted 3 sigma pedestal | 3.66 mV against 5 mV | ff_cold |

The pedestal prediction is not yet measured, since the pedestal bench is not built. Condition 2 and the feedthrough row are judged together only once the feedthrough bench exists.

## Supply current

The supply bench (`benches/supply.sp`) draws IBIAS from the same VDD source and prints idd_ma = -1000*avg(i(VDD)) over ten periods at 50 MS/s with a full-scale 24 MHz input. The hand sum (`lamhold/supply.tcl`) adds the mirrored currents, the ladder, and C*V*f of every node the phase generator drives, with the sinks of B_in counted for the 55 % of the period in which PHB is high. Gate and junction capacitances come from the kit's tt parameters.

| Corner | Hand sum | Schematic | Extracted (signoff) |
|---|---|---|---|
| tt | 1.626 mA | 1.686 mA | 1.807 mA |
| ss_hot | 1.608 mA | 1.728 mA | 1.859 mA |
| ff_cold | 1.643 mA | 1.698 mA | 1.824 mA |

The schematic figures are `supply.sp` runs through `lamhold::spice` and the extracted ones are `signoff run signoff/sha.toml`, both at commit bcfaf8f. The hand sum is evaluated at each corner's VDD with tt parameters. At tt it is 3.6 % under the schematic, inside the 10 % band of `tests/supply.test`. Two terms of about 50 uA partly cancel in that figure. The sinks of B_in draw about 10 % more than their mirrored 300 uA during acquisition, because the sink drains kick the shared IBIAS line through their overlap capacitance when the switches close, and the switching term is an upper estimate (drawn lengths, zero-bias junctions). The kick is common to both channels. The extracted netlist adds about 0.12 mA, mostly wiring capacitance on the phase lines. With parasitics = "rc" the extracted figure at tt was 1.806 mA before S2 became a transmission gate, against 1.780 mA with "c" on the same layout, so the sign-off keeps the faster "c".

## Held gain

`tests/function.test` holds the block in acquisition from its operating point, holds once, and reads the held differential output 20 ns after the hold edge (`benches/hold.sp`). The hand prediction (`lamhold/gain.tcl`) is the product of the two follower gains, 1/(1 + eta + load) with eta from the kit's body-effect parameters, and C_H/(C_H + C_N) with C_N a sum of the S2 and B_out capacitances at N.

| Factor | Hand |
|---|---|
| A_in | 0.838 |
| A_out | 0.850 |
| C_H/(C_H + C_N) | 0.929 (C_H 496 fF) |
| held gain | -0.662 |

The run gives -0.6605 at +FS and +0.6605 at -FS (`hold.sp`, tt, schematic, commit bcfaf8f), 0.3 % from the prediction. The held output is inverted, as the series capacitor makes it.

## Layout

`layout/sha.tcl` places every device as a cell of the kit's Magic generators with guard rings. Channel P sits left of the centre line in the lower row and channel N is its mirror image. The hold capacitors, the bias and the phase generator are in the upper row, and one routing channel between the rows carries an m2 track per net. Every device net has an m2 strap over the device and one m3 riser to its track, and no two risers share an x position, so the channel needs no vertical constraints. Most risers of channel N are the exact mirror of channel P, and where the upper row leaves no mirrored pair free a riser takes the nearest free slot. Pins are labelled on m2 at the block edges, and the hold nodes carry the labels XP_M, XP_N, XN_M and XN_N.

At commit bcfaf8f the block measures 33 339 um2. Magic and the kit's KLayout deck find no DRC error, and LVS and extraction pass in `signoff run`. Each hold capacitor is still one MIM cell at the end of the upper row, some distance from its channel. The common-centroid array with dummies is open in `signoff/pending`.
