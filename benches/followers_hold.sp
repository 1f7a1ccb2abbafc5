* sha output followers in hold, OUT against N over the held range
.param vcm=2.0 ibias=50u npmid=2.7 nphalf=0.4 nnmid=2.7 nnhalf=-0.4
.options reltol=1e-6 vntol=1e-9

VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias {ibias}
VINP inp 0 {vcm}
VINN inn 0 {vcm}
* CLK low holds the block, S1 ties M to V_B1 and S2 is open
VCLK clk 0 0
CLP outp 0 0.5p
CLN outn 0 0.5p
XDUT vdd vss inp inn outp outn clk ibias sha

* N of each channel is forced from its -FS to its +FS hold level as the
* sweep runs from -1 to 1. ngspice names N of channel XP xdut.xp.n once it
* flattens the block, and a top-level net of that name is the same node, so
* these sources reach N without a port. tests/followers.test checks that OUT
* follows them.
VSIDE side 0 0
VNPMID npmid 0 {npmid}
VNNMID nnmid 0 {nnmid}
ENP xdut.xp.n npmid side 0 {nphalf}
ENN xdut.xn.n nnmid side 0 {nnhalf}

.control
set numdgt=12
dc VSIDE -1 1 0.05
let side = v(side)
let xp_n = v(xdut.xp.n)
let xn_n = v(xdut.xn.n)
let xp_out = v(outp)
let xn_out = v(outn)
let point = 0
while point < length(side)
  set index = "$&point"
  let hold_side_{$index} = side[point]
  let hold_xp_n_{$index} = xp_n[point]
  let hold_xn_n_{$index} = xn_n[point]
  let hold_xp_out_{$index} = xp_out[point]
  let hold_xn_out_{$index} = xn_out[point]
  print hold_side_{$index} hold_xp_n_{$index} hold_xn_n_{$index}
  print hold_xp_out_{$index} hold_xn_out_{$index}
  let point = point + 1
end
let hold_points = length(side)
print hold_points
.endc
.end
