* stand-in for sha: in hold the differential output carries 1e-3 of the differential input (-60 dB), an offset of -0.48 V and a droop of -2 mV/us
.subckt sha VDD VSS INP INN OUTP OUTN CLK IBIAS
.param k=1e-3 droop=2e3
BP OUTP 0 V = 1.2 + (V(CLK) > 1.5 ? 0.33*(V(INP) - V(INN)) : -0.24 + 0.5*(k*(V(INP) - V(INN)) - droop*time))
BN OUTN 0 V = 1.2 - (V(CLK) > 1.5 ? 0.33*(V(INP) - V(INN)) : -0.24 + 0.5*(k*(V(INP) - V(INN)) - droop*time))
RIB IBIAS 0 10k
.ends sha
