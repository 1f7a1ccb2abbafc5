* stand-in for sha: ideal first-order responses of the sample, the held output and M to CLK and the inputs
.subckt sha VDD VSS INP INN OUTP OUTN CLK IBIAS
* the differential input sampled while CLK is high, with a 0.2 ns track
BS 0 s I = v(clk)/v(vdd) * (v(inp) - v(inn) - v(s)) * 1p/0.2n
CS s 0 1p
* zero while CLK is high, -0.66 times the sample while it is low, settling
* with 0.6 ns to a positive sample and 0.5 ns to a negative one
BD 0 d I = ((1 - v(clk)/v(vdd)) * (-0.66) * v(s) - v(d)) * 1p/(v(s) > 0 ? 0.6n : 0.5n)
CD d 0 1p
BP OUTP 0 V = 1.0 + v(d)/2
BN OUTN 0 V = 1.0 - v(d)/2
* CLK delayed by 1 ns for M, as S1 and the sink switch follow the edges late
EK ck 0 CLK 0 1
TK ck 0 ckd 0 Z0=50 TD=1n
RK ckd 0 50
XP INP ckd VDD settling_stub_channel
XN INN ckd VDD settling_stub_channel
RIB IBIAS VSS 10k
.ends sha

* M follows its input less 1 V while the delayed clock is high and 2.2 V
* while it is low, with 0.5 ns
.subckt settling_stub_channel IN CKD VDD
BM 0 m I = (v(ckd)/v(vdd) * (v(in) - 1) + (1 - v(ckd)/v(vdd)) * 2.2 - v(m)) * 1p/0.5n
CM m 0 1p
.ends settling_stub_channel
