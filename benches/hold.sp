* sha held differential output after a settled acquisition, DC input
.param vin=1.0 vcm=2.0 ibias=50u

VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias {ibias}
VINP inp 0 {vcm+vin/2}
VINN inn 0 {vcm-vin/2}
* acquisition at the operating point, one hold edge at 2 ns, then CLK stays low
VCLK clk 0 pulse({vdd} 0 2n 100p 100p 1 2)
CLP outp 0 0.5p
CLN outn 0 0.5p
XDUT vdd vss inp inn outp outn clk ibias sha

.control
set nfet = msky130_fd_pr__nfet_g5v0d10v5

* acquisition
op
let vm_acq = (v(xdut.xp.m) + v(xdut.xn.m))/2
let m_diff = v(xdut.xp.m) - v(xdut.xn.m)
let load_p = (@m.xdut.xp.xbin.{$nfet}[gds] + @m.xdut.xp.xsink.{$nfet}[gds])/@m.xdut.xp.xbin.{$nfet}[gm]
let load_n = (@m.xdut.xn.xbin.{$nfet}[gds] + @m.xdut.xn.xsink.{$nfet}[gds])/@m.xdut.xn.xbin.{$nfet}[gm]
let load_in = (load_p + load_n)/2
print vm_acq m_diff load_in

* hold, read 20 ns after the CLK edge, where the device figures are those of the last point
tran 20p 22n
let last = length(time) - 1
let held_v = v(outp)[last] - v(outn)[last]
let n_diff = v(xdut.xp.n)[last] - v(xdut.xn.n)[last]
let vn_hold = (v(xdut.xp.n)[last] + v(xdut.xn.n)[last])/2
let vout_hold = (v(outp)[last] + v(outn)[last])/2
let load_p = (@m.xdut.xp.xbout.{$nfet}[gds] + @m.xdut.xp.xosink.{$nfet}[gds])/@m.xdut.xp.xbout.{$nfet}[gm]
let load_n = (@m.xdut.xn.xbout.{$nfet}[gds] + @m.xdut.xn.xosink.{$nfet}[gds])/@m.xdut.xn.xbout.{$nfet}[gm]
let load_out = (load_p + load_n)/2
print held_v n_diff vn_hold vout_hold load_out
.endc
.end
