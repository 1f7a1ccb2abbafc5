* sha supply current at 50 MS/s with a full-scale 24 MHz input
.param fs=50e6 fin=24e6 vcm=2.0 amp=0.5 ibias=50u

VDD vdd 0 {vdd}
VSS vss 0 0
* the reference current comes from the same supply, so it is counted
IBIAS vdd ibias {ibias}
VINP inp 0 sin({vcm} {amp} {fin})
VINN inn 0 sin({vcm} {-amp} {fin})
* CLK starts high, so the operating point is an acquisition with N held at V_B2
VCLK clk 0 pulse({vdd} 0 {0.5/fs} 100p 100p {0.5/fs-100p} {1/fs})
CLP outp 0 0.5p
CLN outn 0 0.5p
XDUT vdd vss inp inn outp outn clk ibias sha

.control
tran 20p 240n
meas tran iavg avg i(VDD) from=40n to=240n
let idd_ma = -1000*iavg
print idd_ma
.endc
.end
