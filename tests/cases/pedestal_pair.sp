* two g5v0d10v5 nfet diodes at 100 uA, the difference of their gate voltages in mV
VDD vdd 0 {vdd}
XA ga ga 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 nf=1
XB gb gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 nf=1
IA vdd ga 100u
IB vdd gb 100u
.control
op
let dvgs_mv = 1000*(v(gb) - v(ga))
print dvgs_mv
.endc
.end
