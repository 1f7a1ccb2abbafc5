* sha input followers in acquisition, M against the input over full scale
.param vcm=2.0 amp=0.5 ibias=50u
.options reltol=1e-6 vntol=1e-9

VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias {ibias}
* the sweep runs over -1 to 1 of full scale, the inputs in antiphase
VSIDE side 0 0
VCM cm 0 {vcm}
EINP inp cm side 0 {amp}
EINN inn cm side 0 {-amp}
* CLK high holds the block in acquisition
VCLK clk 0 {vdd}
CLP outp 0 0.5p
CLN outn 0 0.5p
XDUT vdd vss inp inn outp outn clk ibias sha

.control
set numdgt=12
dc VSIDE -1 1 0.05
let side = v(side)
let xp_m = v(xdut.xp.m)
let xn_m = v(xdut.xn.m)
let point = 0
while point < length(side)
  set index = "$&point"
  let acq_side_{$index} = side[point]
  let acq_xp_m_{$index} = xp_m[point]
  let acq_xn_m_{$index} = xn_m[point]
  print acq_side_{$index} acq_xp_m_{$index} acq_xn_m_{$index}
  let point = point + 1
end
let acq_points = length(side)
print acq_points
.endc
.end
