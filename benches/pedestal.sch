v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sha pedestal, the differential step at four hold edges with both inputs at the common mode} -400 -300 0 0 0.4 0.4 {}
T {Each step runs from the output just before the hold edge to the held output 5 ns after it.} -400 -260 0 0 0.25 0.25 {}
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
C {vsource.sym} -400 200 0 0 {name=VINP value="\{vcm\}"}
C {lab_pin.sym} -400 170 0 0 {name=l15 lab=inp}
C {lab_pin.sym} -400 230 0 0 {name=l16 lab=0}
C {vsource.sym} -300 200 0 0 {name=VINN value="\{vcm\}"}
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
.param fs=50e6
.control
* 50 ps steps read the extracted block within 0.01 mV of 5 ps steps at
* reltol 1e-5, in half the time of 20 ps steps
tran 50p 75n
let diff = v(outp) - v(outn)
meas tran acq1 find diff at=9.9n
meas tran held1 find diff at=15n
meas tran acq2 find diff at=29.9n
meas tran held2 find diff at=35n
meas tran acq3 find diff at=49.9n
meas tran held3 find diff at=55n
meas tran acq4 find diff at=69.9n
meas tran held4 find diff at=75n
let step1_mv = 1000*(held1 - acq1)
let step2_mv = 1000*(held2 - acq2)
let step3_mv = 1000*(held3 - acq3)
let step4_mv = 1000*(held4 - acq4)
let pedestal_mv = (step1_mv + step2_mv + step3_mv + step4_mv)/4
print step1_mv step2_mv step3_mv step4_mv pedestal_mv
.endc
"}
