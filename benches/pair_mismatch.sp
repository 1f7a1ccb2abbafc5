* g5v0d10v5 pair mismatch, sigma of dV_GS over 40 fixed-seed kit samples at W/L = 40/0.5 um
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27

* one pair of each type, each device a diode at 100 uA, the pfets with their
* bodies on their sources as B_in has it
.subckt ppair vdd
XA ga ga vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=1
XB gb gb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=1
IA ga 0 100u
IB gb 0 100u
.ends ppair

.subckt npair vdd
XA ga ga 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 nf=1
XB gb gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 nf=1
IA vdd ga 100u
IB vdd gb 100u
.ends npair

VDD vdd 0 3.3
XP1 vdd ppair
XP2 vdd ppair
XP3 vdd ppair
XP4 vdd ppair
XP5 vdd ppair
XP6 vdd ppair
XP7 vdd ppair
XP8 vdd ppair
XP9 vdd ppair
XP10 vdd ppair
XP11 vdd ppair
XP12 vdd ppair
XP13 vdd ppair
XP14 vdd ppair
XP15 vdd ppair
XP16 vdd ppair
XP17 vdd ppair
XP18 vdd ppair
XP19 vdd ppair
XP20 vdd ppair
XP21 vdd ppair
XP22 vdd ppair
XP23 vdd ppair
XP24 vdd ppair
XP25 vdd ppair
XP26 vdd ppair
XP27 vdd ppair
XP28 vdd ppair
XP29 vdd ppair
XP30 vdd ppair
XP31 vdd ppair
XP32 vdd ppair
XP33 vdd ppair
XP34 vdd ppair
XP35 vdd ppair
XP36 vdd ppair
XP37 vdd ppair
XP38 vdd ppair
XP39 vdd ppair
XP40 vdd ppair
XN1 vdd npair
XN2 vdd npair
XN3 vdd npair
XN4 vdd npair
XN5 vdd npair
XN6 vdd npair
XN7 vdd npair
XN8 vdd npair
XN9 vdd npair
XN10 vdd npair
XN11 vdd npair
XN12 vdd npair
XN13 vdd npair
XN14 vdd npair
XN15 vdd npair
XN16 vdd npair
XN17 vdd npair
XN18 vdd npair
XN19 vdd npair
XN20 vdd npair
XN21 vdd npair
XN22 vdd npair
XN23 vdd npair
XN24 vdd npair
XN25 vdd npair
XN26 vdd npair
XN27 vdd npair
XN28 vdd npair
XN29 vdd npair
XN30 vdd npair
XN31 vdd npair
XN32 vdd npair
XN33 vdd npair
XN34 vdd npair
XN35 vdd npair
XN36 vdd npair
XN37 vdd npair
XN38 vdd npair
XN39 vdd npair
XN40 vdd npair

.control
* every instance draws its own mismatch when the deck is read, so the
* deck is read again after the seed is fixed
setseed 1
mc_source
op
let dvp = vector(40)
let dvn = vector(40)
let dvp[0] = v(xp1.gb) - v(xp1.ga)
let dvp[1] = v(xp2.gb) - v(xp2.ga)
let dvp[2] = v(xp3.gb) - v(xp3.ga)
let dvp[3] = v(xp4.gb) - v(xp4.ga)
let dvp[4] = v(xp5.gb) - v(xp5.ga)
let dvp[5] = v(xp6.gb) - v(xp6.ga)
let dvp[6] = v(xp7.gb) - v(xp7.ga)
let dvp[7] = v(xp8.gb) - v(xp8.ga)
let dvp[8] = v(xp9.gb) - v(xp9.ga)
let dvp[9] = v(xp10.gb) - v(xp10.ga)
let dvp[10] = v(xp11.gb) - v(xp11.ga)
let dvp[11] = v(xp12.gb) - v(xp12.ga)
let dvp[12] = v(xp13.gb) - v(xp13.ga)
let dvp[13] = v(xp14.gb) - v(xp14.ga)
let dvp[14] = v(xp15.gb) - v(xp15.ga)
let dvp[15] = v(xp16.gb) - v(xp16.ga)
let dvp[16] = v(xp17.gb) - v(xp17.ga)
let dvp[17] = v(xp18.gb) - v(xp18.ga)
let dvp[18] = v(xp19.gb) - v(xp19.ga)
let dvp[19] = v(xp20.gb) - v(xp20.ga)
let dvp[20] = v(xp21.gb) - v(xp21.ga)
let dvp[21] = v(xp22.gb) - v(xp22.ga)
let dvp[22] = v(xp23.gb) - v(xp23.ga)
let dvp[23] = v(xp24.gb) - v(xp24.ga)
let dvp[24] = v(xp25.gb) - v(xp25.ga)
let dvp[25] = v(xp26.gb) - v(xp26.ga)
let dvp[26] = v(xp27.gb) - v(xp27.ga)
let dvp[27] = v(xp28.gb) - v(xp28.ga)
let dvp[28] = v(xp29.gb) - v(xp29.ga)
let dvp[29] = v(xp30.gb) - v(xp30.ga)
let dvp[30] = v(xp31.gb) - v(xp31.ga)
let dvp[31] = v(xp32.gb) - v(xp32.ga)
let dvp[32] = v(xp33.gb) - v(xp33.ga)
let dvp[33] = v(xp34.gb) - v(xp34.ga)
let dvp[34] = v(xp35.gb) - v(xp35.ga)
let dvp[35] = v(xp36.gb) - v(xp36.ga)
let dvp[36] = v(xp37.gb) - v(xp37.ga)
let dvp[37] = v(xp38.gb) - v(xp38.ga)
let dvp[38] = v(xp39.gb) - v(xp39.ga)
let dvp[39] = v(xp40.gb) - v(xp40.ga)
let dvn[0] = v(xn1.ga) - v(xn1.gb)
let dvn[1] = v(xn2.ga) - v(xn2.gb)
let dvn[2] = v(xn3.ga) - v(xn3.gb)
let dvn[3] = v(xn4.ga) - v(xn4.gb)
let dvn[4] = v(xn5.ga) - v(xn5.gb)
let dvn[5] = v(xn6.ga) - v(xn6.gb)
let dvn[6] = v(xn7.ga) - v(xn7.gb)
let dvn[7] = v(xn8.ga) - v(xn8.gb)
let dvn[8] = v(xn9.ga) - v(xn9.gb)
let dvn[9] = v(xn10.ga) - v(xn10.gb)
let dvn[10] = v(xn11.ga) - v(xn11.gb)
let dvn[11] = v(xn12.ga) - v(xn12.gb)
let dvn[12] = v(xn13.ga) - v(xn13.gb)
let dvn[13] = v(xn14.ga) - v(xn14.gb)
let dvn[14] = v(xn15.ga) - v(xn15.gb)
let dvn[15] = v(xn16.ga) - v(xn16.gb)
let dvn[16] = v(xn17.ga) - v(xn17.gb)
let dvn[17] = v(xn18.ga) - v(xn18.gb)
let dvn[18] = v(xn19.ga) - v(xn19.gb)
let dvn[19] = v(xn20.ga) - v(xn20.gb)
let dvn[20] = v(xn21.ga) - v(xn21.gb)
let dvn[21] = v(xn22.ga) - v(xn22.gb)
let dvn[22] = v(xn23.ga) - v(xn23.gb)
let dvn[23] = v(xn24.ga) - v(xn24.gb)
let dvn[24] = v(xn25.ga) - v(xn25.gb)
let dvn[25] = v(xn26.ga) - v(xn26.gb)
let dvn[26] = v(xn27.ga) - v(xn27.gb)
let dvn[27] = v(xn28.ga) - v(xn28.gb)
let dvn[28] = v(xn29.ga) - v(xn29.gb)
let dvn[29] = v(xn30.ga) - v(xn30.gb)
let dvn[30] = v(xn31.ga) - v(xn31.gb)
let dvn[31] = v(xn32.ga) - v(xn32.gb)
let dvn[32] = v(xn33.ga) - v(xn33.gb)
let dvn[33] = v(xn34.ga) - v(xn34.gb)
let dvn[34] = v(xn35.ga) - v(xn35.gb)
let dvn[35] = v(xn36.ga) - v(xn36.gb)
let dvn[36] = v(xn37.ga) - v(xn37.gb)
let dvn[37] = v(xn38.ga) - v(xn38.gb)
let dvn[38] = v(xn39.ga) - v(xn39.gb)
let dvn[39] = v(xn40.ga) - v(xn40.gb)
let count = length(dvp)
let pfet_mean_mv = 1e3 * mean(dvp)
let pfet_sigma_mv = 1e3 * sqrt(mean((dvp - mean(dvp))^2) * count / (count - 1))
let nfet_mean_mv = 1e3 * mean(dvn)
let nfet_sigma_mv = 1e3 * sqrt(mean((dvn - mean(dvn))^2) * count / (count - 1))
print count pfet_mean_mv pfet_sigma_mv nfet_mean_mv nfet_sigma_mv
.endc
.end
