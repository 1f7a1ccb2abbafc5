* sha bias lines from start-up under clocking, 50 MS/s, inputs held at full scale
.param vcm=1.95 amp=0.5 ibias=50u

VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias {ibias}
VINP inp 0 {vcm+amp}
VINN inn 0 {vcm-amp}
* CLK falls at 10 ns, so the hold of period p runs from 20p + 10 ns to 20p + 20 ns
VCLK clk 0 pulse({vdd} 0 10n 100p 100p 9.9n 20n)
CLP outp 0 0.5p
CLN outn 0 0.5p
XDUT vdd vss inp inn outp outn clk ibias sha

.control
option reltol=1e-4
tran 50p 1210n
set wr_singlescale
set wr_vecnames
wrdata recovery.txt v(xdut.nout) v(xdut.nsw) v(ibias)
.endc
.end
