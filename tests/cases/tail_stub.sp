* stand-in for sha: a held output with a known 5 ns tail after the hold edge at 90 ns, and known bias line moves
.subckt sha VDD VSS INP INN OUTP OUTN CLK IBIAS
* differential output +0.66 V, then -0.66 V with a 1 mV tail from 90 ns
BP OUTP 0 V = 1.0 + (time < 85n ? 0.33 : -0.33 - (time > 90n ? 0.0005*exp(-(time-90n)/5n) : 0.0005))
BN OUTN 0 V = 1.0 - (time < 85n ? 0.33 : -0.33 - (time > 90n ? 0.0005*exp(-(time-90n)/5n) : 0.0005))
VIB IBIAS 0 pwl(0 1.0 90n 1.0 91n 0.995 100n 1.0)
VNO nout 0 pwl(0 1.0 90n 1.0 91n 1.02)
VNS nsw 0 pwl(0 1.0 90n 1.0 91n 0.99 100n 1.0)
BB1 vb1 0 V = 2.0 - (time > 90n ? 0.01*exp(-(time-90n)/5n) : 0.01)
.ends sha
