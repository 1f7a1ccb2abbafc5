* signs of the operating-point figures that ngspice gives the kit's g5v0d10v5 devices
VDD vdd 0 3.3

* a follower of each type at 100 uA, the pfet with its body on its source
VGN gn 0 2.8
XN vdd gn sn 0 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 nf=1
IN sn 0 100u
VGP gp 0 1.0
XP 0 gp sp sp sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=1
IP vdd sp 100u

.control
set nfet = msky130_fd_pr__nfet_g5v0d10v5
set pfet = msky130_fd_pr__pfet_g5v0d10v5
op
let nfet_gate_source = v(gn) - v(sn)
let pfet_gate_source = v(gp) - v(sp)
print nfet_gate_source pfet_gate_source
foreach figure vds vgs vth vdsat id
  let nfet_{$figure} = @m.xn.{$nfet}[{$figure}]
  let pfet_{$figure} = @m.xp.{$pfet}[{$figure}]
  print nfet_{$figure} pfet_{$figure}
end
.endc
.end
