* sha hold edge at full scale, settled and stepped, with the phases, M, N, OUT and the bias lines
.param vcm=1.95 amp=0.5 ibias=50u
.param old=1 new=1 clocked=0

VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias {ibias}
* as benches/settling.sch: the input steps at the acquisition edge of 20 ns
* when clocked, and the hold edge is at 30.05 ns in every run
VINP inp 0 pwl(0 {vcm+old*amp} 20n {vcm+old*amp} 20.1n {vcm+new*amp})
VINN inn 0 pwl(0 {vcm-old*amp} 20n {vcm-old*amp} 20.1n {vcm-new*amp})
VCLK clk 0 pwl(0 {vdd} 10n {vdd} 10.1n {vdd*(1-clocked)} 20n {vdd*(1-clocked)} 20.1n {vdd} 30n {vdd} 30.1n 0)
CLP outp 0 0.5p
CLN outn 0 0.5p
XDUT vdd vss inp inn outp outn clk ibias sha
.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
* the reference holds of +FS and -FS after a settled acquisition, then the
* steps from -FS to +FS (rise) and back (fall)
alterparam old=1
alterparam new=1
alterparam clocked=0
reset
tran 10p 70.1n 0 20p
wrdata split_plus.txt v(clk) v(outp) v(outn) v(XDUT.PHA) v(XDUT.PHB) v(XDUT.XP.M) v(XDUT.XN.M) v(XDUT.XP.N) v(XDUT.XN.N) v(XDUT.VB1) v(XDUT.VB2)

alterparam old=-1
alterparam new=-1
alterparam clocked=0
reset
tran 10p 70.1n 0 20p
wrdata split_minus.txt v(clk) v(outp) v(outn) v(XDUT.PHA) v(XDUT.PHB) v(XDUT.XP.M) v(XDUT.XN.M) v(XDUT.XP.N) v(XDUT.XN.N) v(XDUT.VB1) v(XDUT.VB2)

alterparam old=-1
alterparam new=1
alterparam clocked=1
reset
tran 10p 70.1n 0 20p
wrdata split_rise.txt v(clk) v(outp) v(outn) v(XDUT.PHA) v(XDUT.PHB) v(XDUT.XP.M) v(XDUT.XN.M) v(XDUT.XP.N) v(XDUT.XN.N) v(XDUT.VB1) v(XDUT.VB2)

alterparam old=1
alterparam new=-1
alterparam clocked=1
reset
tran 10p 70.1n 0 20p
wrdata split_fall.txt v(clk) v(outp) v(outn) v(XDUT.PHA) v(XDUT.PHB) v(XDUT.XP.M) v(XDUT.XN.M) v(XDUT.XP.N) v(XDUT.XN.N) v(XDUT.VB1) v(XDUT.VB2)
.endc
.end
