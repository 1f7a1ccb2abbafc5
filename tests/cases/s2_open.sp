* sha: time from the falling CLK edge at 50 ns to where the conductance of each S2 half falls to 1 % of its acquisition value
.param vcm=2.0 amp=0.5 ibias=50u

VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias {ibias}
VINP inp 0 pulse({vcm+amp} {vcm-amp} 20n 100p 100p 19.9n 40n)
VINN inn 0 pulse({vcm-amp} {vcm+amp} 20n 100p 100p 19.9n 40n)
VCLK clk 0 pulse({vdd} 0 10n 100p 100p 9.9n 20n)
CLP outp 0 0.5p
CLN outn 0 0.5p
XDUT vdd vss inp inn outp outn clk ibias sha

.control
option reltol=1e-4
save v(clk) @m.xdut.xp.xs2.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xdut.xp.xs2p.msky130_fd_pr__pfet_g5v0d10v5[gds]
tran 10p 55n
let nfet = @m.xdut.xp.xs2.msky130_fd_pr__nfet_g5v0d10v5[gds]
let pfet = @m.xdut.xp.xs2p.msky130_fd_pr__pfet_g5v0d10v5[gds]
meas tran nfet_on find nfet at=49n
meas tran pfet_on find pfet at=49n
let nfet_off = nfet_on/100
let pfet_off = pfet_on/100
set nfet_at = $&nfet_off
set pfet_at = $&pfet_off
let middle = v(clk)[0]/2
set middle_at = $&middle
meas tran clk_fall when v(clk)=$middle_at fall=3
meas tran nfet_cut when nfet=$nfet_at fall=1 from=49n
meas tran pfet_cut when pfet=$pfet_at fall=1 from=49n
let gds_s2n_open_ps = 1e12*(nfet_cut - clk_fall)
let gds_s2p_open_ps = 1e12*(pfet_cut - clk_fall)
print gds_s2n_open_ps gds_s2p_open_ps
.endc
.end
