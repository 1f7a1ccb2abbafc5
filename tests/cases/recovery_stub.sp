* stand-in for sha: bias lines with known recoveries from start-up
.subckt sha VDD VSS INP INN OUTP OUTN CLK IBIAS
* NOUT 10 mV high at start, recovering with 50 ns; NSW a 2 mV step at 300 ns
BNO nout 0 V = 1.0 + 0.01*exp(-time/50n)
VNS nsw 0 pwl(0 1.0 300n 1.0 301n 1.002)
RIB IBIAS 0 20k
ROP OUTP 0 1k
RON OUTN 0 1k
.ends sha
