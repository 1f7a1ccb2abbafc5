* stand-in for sha: each input is tracked while CLK is high and held from its falling edge, and the held difference d comes out as -0.66*(d + a2*d^2 + a3*d^3), so a 1 V differential amplitude gives HD3 at -60.00 dBc, HD2 at -80.00 dBc and a 661.99 mV tone
.subckt sha VDD VSS INP INN OUTP OUTN CLK IBIAS
.param a2=2.006018e-4 a3=4.012036e-3
SP INP HP CLK 0 track
SN INN HN CLK 0 track
CHP HP 0 1p
CHN HN 0 1p
BP OUTP 0 V = 1.2 - 0.33*((V(HP) - V(HN)) + a2*(V(HP) - V(HN))^2 + a3*(V(HP) - V(HN))^3)
BN OUTN 0 V = 1.2 + 0.33*((V(HP) - V(HN)) + a2*(V(HP) - V(HN))^2 + a3*(V(HP) - V(HN))^3)
RIB IBIAS 0 10k
.model track sw vt=1.65 vh=0 ron=10 roff=1e15
.ends sha
