* Stand-in for sha with known capacitance at N. N is set through 1 Gohm
* and held at 2.7 V at zero input, 2.3 V to 3.1 V at full scale. Channel P
* has c0 40 fF, alpha1 0.2 /V and alpha2 0.08 /V^2 about 2.7 V, channel N
* has c0 30 fF, alpha1 -0.1 /V and no alpha2. C_H is 0.5 pF.
.subckt sha VDD VSS INP INN OUTP OUTN CLK IBIAS
BMP mp_source 0 V=v(INP)-1.05
RMP mp_source xp_m 1
BMN mn_source 0 V=v(INN)-1.05
RMN mn_source xn_m 1
BNP np_source 0 V=2.7-0.8*(v(INP)-2.0)
RNP np_source xp_n 1e9
BNN nn_source 0 V=2.7-0.8*(v(INN)-2.0)
RNN nn_source xn_n 1e9
CHP xp_n xp_m 0.5p
CHN xn_n xn_m 0.5p
CPP xp_n 0 C='40f*(1+0.2*(v(xp_n)-2.7)+0.08*(v(xp_n)-2.7)^2)'
CPN xn_n 0 C='30f*(1-0.1*(v(xn_n)-2.7))'
ROP OUTP 0 1meg
RON OUTN 0 1meg
RIB IBIAS 0 10k
RCK CLK 0 1meg
.ends sha
