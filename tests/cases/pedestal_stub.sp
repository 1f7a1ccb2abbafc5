* stand-in for sha: known differential steps at the hold edges of 10, 30, 50 and 70 ns, on a common mode that follows CLK
.subckt sha VDD VSS INP INN OUTP OUTN CLK IBIAS
* differential output in mV: acquisition 0, 0.4, -0.5 and 0.3, held 1.2,
* -0.2, 1.5 and 3.7 from 2 ns to 6 ns after each edge, then 1 mV of drift
* up to the next acquisition, which a late read would pick up
VD d 0 pwl(0 0 10.3n 0 12n 1.2 16n 1.2 20n 2.2 22n 0.4 30.3n 0.4 32n -0.2 36n -0.2 40n 0.8
+ 42n -0.5 50.3n -0.5 52n 1.5 56n 1.5 60n 2.5 62n 0.3 70.3n 0.3 72n 3.7 76n 3.7 80n 4.7)
* each output steps up by 0.6 V in hold, as in the block
BP OUTP 0 V = 1.2 - 0.6*v(CLK)/v(VDD) + 0.0005*v(d)
BN OUTN 0 V = 1.2 - 0.6*v(CLK)/v(VDD) - 0.0005*v(d)
RIB IBIAS 0 10k
.ends sha
