* V_B2 of sha in acquisition, with no vcm= on its .param line
.param ibias=50u

VDD vdd 0 {vdd}
VSS vss 0 0
* the reference current comes from the same supply, as in the other benches
IBIAS vdd ibias {ibias}
VINP inp 0 {vcm}
VINN inn 0 {vcm}
* CLK high: acquisition, with S2 clamping N at V_B2
VCLK clk 0 {vdd}
CLP outp 0 0.5p
CLN outn 0 0.5p
XDUT vdd vss inp inn outp outn clk ibias sha

.control
op
let vb2 = v(xdut.vb2)
print vb2
.endc
.end
