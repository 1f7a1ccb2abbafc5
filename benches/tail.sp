* sha output tail after the hold edge, -FS held for four periods, then a +FS acquisition and a 40 ns hold
.param vcm=2.0 amp=0.5 ibias=50u

VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias {ibias}
VINP inp 0 pwl(0 {vcm-amp} 80n {vcm-amp} 80.1n {vcm+amp})
VINN inn 0 pwl(0 {vcm+amp} 80n {vcm+amp} 80.1n {vcm-amp})
* 50 MS/s, CLK high for acquisition; the last hold edge is at 90 ns
VCLK clk 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0
+ 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0
+ 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0)
CLP outp 0 0.5p
CLN outn 0 0.5p
XDUT vdd vss inp inn outp outn clk ibias sha

.control
* tight tolerances, since the tail is a few hundred uV on a 1.3 V step
option reltol=1e-5 vntol=1e-8
tran 10p 130n
let diff = v(outp) - v(outn)
meas tran before find diff at=79.9n
meas tran final find diff at=130n
meas tran at5 find diff at=95n
meas tran late_max max diff from=100n to=130n
meas tran late_min min diff from=100n to=130n
let step_mv = 1000*(final - before)
let band_mv = abs(final - before)
let tail5_mv = 1000*abs(at5 - final)
let late_mv = 1000*(late_max - late_min)
print step_mv band_mv tail5_mv late_mv

* excursion of each bias line from its level just before the hold edge
meas tran ibias_pre find v(ibias) at=89.9n
meas tran ibias_max max v(ibias) from=90n to=130n
meas tran ibias_min min v(ibias) from=90n to=130n
let ibias_mv = 1000*max(ibias_max - ibias_pre, ibias_pre - ibias_min)
meas tran nout_pre find v(xdut.nout) at=89.9n
meas tran nout_max max v(xdut.nout) from=90n to=130n
meas tran nout_min min v(xdut.nout) from=90n to=130n
let nout_mv = 1000*max(nout_max - nout_pre, nout_pre - nout_min)
meas tran nsw_pre find v(xdut.nsw) at=89.9n
meas tran nsw_max max v(xdut.nsw) from=90n to=130n
meas tran nsw_min min v(xdut.nsw) from=90n to=130n
let nsw_mv = 1000*max(nsw_max - nsw_pre, nsw_pre - nsw_min)
print ibias_mv nout_mv nsw_mv

* V_B1, which M follows in hold
meas tran vb1_at10 find v(xdut.vb1) at=100n
meas tran vb1_at20 find v(xdut.vb1) at=110n
meas tran vb1_final find v(xdut.vb1) at=130n
let vb1_late_mv = 1000*abs(vb1_at10 - vb1_final)
let vb1_end_mv = 1000*abs(vb1_at20 - vb1_final)
print vb1_late_mv vb1_end_mv
.endc
.end
