v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sha supply current at 50 MS/s with a full-scale 24 MHz input} -400 -300 0 0 0.4 0.4 {}
T {The reference current comes from the same supply, so it is counted.} -400 -260 0 0 0.25 0.25 {}
T {CLK starts high, so the operating point is an acquisition with N held at V_B2.} -400 -235 0 0 0.25 0.25 {}
C {sha.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -100 -60 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -100 -40 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -100 -20 0 0 {name=l3 lab=inp}
C {lab_pin.sym} -100 0 0 0 {name=l4 lab=inn}
C {lab_pin.sym} -100 20 0 0 {name=l5 lab=clk}
C {lab_pin.sym} -100 40 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 100 -60 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 100 -40 0 1 {name=l8 lab=outn}
C {vsource.sym} -400 0 0 0 {name=VDD value="\{vdd\}"}
C {lab_pin.sym} -400 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l10 lab=0}
C {vsource.sym} -300 0 0 0 {name=VSS value=0}
C {lab_pin.sym} -300 -30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -300 30 0 0 {name=l12 lab=0}
C {isource.sym} -200 0 0 0 {name=IBIAS value="\{ibias\}"}
C {lab_pin.sym} -200 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -200 30 0 0 {name=l14 lab=ibias}
C {vsource.sym} -400 200 0 0 {name=VINP value="sin(\{vcm\} \{amp\} \{fin\})"}
C {lab_pin.sym} -400 170 0 0 {name=l15 lab=inp}
C {lab_pin.sym} -400 230 0 0 {name=l16 lab=0}
C {vsource.sym} -300 200 0 0 {name=VINN value="sin(\{vcm\} \{-amp\} \{fin\})"}
C {lab_pin.sym} -300 170 0 0 {name=l17 lab=inn}
C {lab_pin.sym} -300 230 0 0 {name=l18 lab=0}
C {vsource.sym} -200 200 0 0 {name=VCLK value="pulse(\{vdd\} 0 \{0.5/fs\} 100p 100p \{0.5/fs-100p\} \{1/fs\})"}
C {lab_pin.sym} -200 170 0 0 {name=l19 lab=clk}
C {lab_pin.sym} -200 230 0 0 {name=l20 lab=0}
C {capa.sym} 200 0 0 0 {name=CLP value=0.5p m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 200 30 0 0 {name=l22 lab=0}
C {capa.sym} 300 0 0 0 {name=CLN value=0.5p m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 300 30 0 0 {name=l24 lab=0}
C {code_shown.sym} 0 160 0 0 {name=levels only_toplevel=false value="tcleval([lamhold_levels])"}
C {code_shown.sym} 0 200 0 0 {name=control only_toplevel=false value="
.param fs=50e6 fin=24e6
.control
* 20 periods of warm-up as in the thd bench, then one common period of the
* clock and the tone (500 ns); the early window is kept for comparison
tran 20p 900n
meas tran iavg avg i(VDD) from=400n to=900n
meas tran iearly avg i(VDD) from=40n to=240n
let idd_ma = -1000*iavg
let idd_early_ma = -1000*iearly
print idd_ma idd_early_ma
.endc
"}
