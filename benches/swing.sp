* sha transient extremes of N, M and OUT, and the S2 and S1 edges, over a clocked full-scale run
.param vcm=2.0 amp=0.5 ibias=50u

VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias {ibias}
* full scale, its sign swapped at every acquisition edge
VINP inp 0 pulse({vcm+amp} {vcm-amp} 20n 100p 100p 19.9n 40n)
VINN inn 0 pulse({vcm-amp} {vcm+amp} 20n 100p 100p 19.9n 40n)
* 50 MS/s, CLK high for acquisition, hold edges at 10, 30, 50, 70 and 90 ns
VCLK clk 0 pulse({vdd} 0 10n 100p 100p 9.9n 20n)
CLP outp 0 0.5p
CLN outn 0 0.5p
XDUT vdd vss inp inn outp outn clk ibias sha

.control
option reltol=1e-4
set nfet = msky130_fd_pr__nfet_g5v0d10v5
set pfet = msky130_fd_pr__pfet_g5v0d10v5

* acquisition: supply, the B_out sinks, and where each switch half turns off
op
let swing_vdd = v(vdd)
let swing_xp_osink_vdsat = @m.xdut.xp.xosink.{$nfet}[vdsat]
let swing_xn_osink_vdsat = @m.xdut.xn.xosink.{$nfet}[vdsat]
let s2n_level = v(xdut.vb2) + abs(@m.xdut.xp.xs2.{$nfet}[vth])
let s2p_level = v(xdut.vb2) - abs(@m.xdut.xp.xs2p.{$pfet}[vth])
let s1_level = v(xdut.vb1) - abs(@m.xdut.xp.xs1.{$pfet}[vth])
print swing_vdd swing_xp_osink_vdsat swing_xn_osink_vdsat s2n_level s2p_level s1_level
set s2n_at = $&s2n_level
set s2p_at = $&s2p_level
set s1_at = $&s1_level
let half = swing_vdd/2
set half = $&half

tran 10p 100n
foreach channel xp xn
  meas tran swing_{$channel}_n_max max v(xdut.{$channel}.n) from=12n to=100n
  meas tran swing_{$channel}_n_min min v(xdut.{$channel}.n) from=12n to=100n
  meas tran swing_{$channel}_m_max max v(xdut.{$channel}.m) from=12n to=100n
  meas tran swing_{$channel}_m_min min v(xdut.{$channel}.m) from=12n to=100n
  print swing_{$channel}_n_max swing_{$channel}_n_min swing_{$channel}_m_max swing_{$channel}_m_min
end
meas tran swing_xp_out_max max v(outp) from=12n to=100n
meas tran swing_xp_out_min min v(outp) from=12n to=100n
meas tran swing_xn_out_max max v(outn) from=12n to=100n
meas tran swing_xn_out_min min v(outn) from=12n to=100n
print swing_xp_out_max swing_xp_out_min swing_xn_out_max swing_xn_out_min

* B_out in the last hold, XN holding its highest level
let swing_xp_bout_vdsat = @m.xdut.xp.xbout.{$nfet}[vdsat]
let swing_xn_bout_vdsat = @m.xdut.xn.xbout.{$nfet}[vdsat]
print swing_xp_bout_vdsat swing_xn_bout_vdsat

* the hold edge at 50 ns: each gate through the level where its device turns off
* a gate that never passes its level fails the measure and voids the run
meas tran clk_fall when v(clk)=$half fall=1 td=49n
meas tran s2p_off when v(xdut.phab)=$s2p_at rise=1 td=49n
meas tran s2n_off when v(xdut.pha)=$s2n_at fall=1 td=49n
meas tran s1_on when v(xdut.phb)=$s1_at fall=1 td=49n
let swing_s2p_open_ps = 1e12*(s2p_off - clk_fall)
let swing_s2n_open_ps = 1e12*(s2n_off - clk_fall)
let swing_s1_close_ps = 1e12*(s1_on - clk_fall)
print swing_s2p_open_ps swing_s2n_open_ps swing_s1_close_ps
.endc
.end
