* forward current of the drain junction of S2's pfet half, 0.2 V above its n-well on VDD
VW w 0 {vdd}
VD d 0 {vdd+0.2}
XJ d w w w sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=2.9 pd=21.16 as=1.45 ps=10.58

.control
op
let junction_na = -1e9*i(VD)
print junction_na
.endc
.end
