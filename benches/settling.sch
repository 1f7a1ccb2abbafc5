v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sha settling of a full-scale step acquired at the start of a period} -400 -300 0 0 0.4 0.4 {}
T {Four runs: a reference hold of +FS and of -FS after a settled acquisition from the operating point,} -400 -260 0 0 0.25 0.25 {}
T {then a step each way, clocked for a period at the old level, stepped at the rising CLK edge at 20 ns.} -400 -235 0 0 0.25 0.25 {}
T {Every run holds from 30.05 ns, the midpoint of the falling CLK edge, and is read 40 ns later.} -400 -210 0 0 0.25 0.25 {}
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
C {vsource.sym} -400 200 0 0 {name=VINP value="pwl(0 \{vcm+old*amp\} 20n \{vcm+old*amp\} 20.1n \{vcm+new*amp\})"}
C {lab_pin.sym} -400 170 0 0 {name=l15 lab=inp}
C {lab_pin.sym} -400 230 0 0 {name=l16 lab=0}
C {vsource.sym} -300 200 0 0 {name=VINN value="pwl(0 \{vcm-old*amp\} 20n \{vcm-old*amp\} 20.1n \{vcm-new*amp\})"}
C {lab_pin.sym} -300 170 0 0 {name=l17 lab=inn}
C {lab_pin.sym} -300 230 0 0 {name=l18 lab=0}
C {vsource.sym} -200 200 0 0 {name=VCLK value="pwl(0 \{vdd\} 10n \{vdd\} 10.1n \{vdd*(1-clocked)\} 20n \{vdd*(1-clocked)\} 20.1n \{vdd\} 30n \{vdd\} 30.1n 0)"}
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
.param old=1 new=1 clocked=0
* tight enough for a 1.3 mV band on a 1.3 V step; in the netlist, because
* reset drops an option set inside the control block
.option reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* reference hold of +FS after a settled acquisition
alterparam old=1
alterparam new=1
alterparam clocked=0
reset
tran 10p 70.1n 0 20p
let diff = v(outp) - v(outn)
let xp_m = v(xdut.xp.m)
let xn_m = v(xdut.xn.m)
wrdata settling_plus.txt v(clk) diff xp_m xn_m
meas tran final_plus find diff at=70.05n
set final_plus = $&final_plus

* the same for -FS
alterparam old=-1
alterparam new=-1
reset
tran 10p 70.1n 0 20p
let diff = v(outp) - v(outn)
let xp_m = v(xdut.xp.m)
let xn_m = v(xdut.xn.m)
wrdata settling_minus.txt v(clk) diff xp_m xn_m
meas tran final_minus find diff at=70.05n
set final_minus = $&final_minus
let band_v = 1e-3*abs(($final_plus) - ($final_minus))
set band = $&band_v

* -FS to +FS; where the output never stays in the band the measure fails
* and keeps the end of the window
alterparam old=-1
alterparam new=1
alterparam clocked=1
reset
tran 10p 70.1n 0 20p
let diff = v(outp) - v(outn)
let xp_m = v(xdut.xp.m)
let xn_m = v(xdut.xn.m)
wrdata settling_rise.txt v(clk) diff xp_m xn_m
let deviation = abs(diff - ($final_plus))
let settled_rise = 70.05n
meas tran settled_rise when deviation=$band cross=last from=30.05n to=70.05n
let meas_rise_ns = 1e9*(settled_rise - 30.05n)
print meas_rise_ns

* +FS to -FS
alterparam old=1
alterparam new=-1
reset
tran 10p 70.1n 0 20p
let diff = v(outp) - v(outn)
let xp_m = v(xdut.xp.m)
let xn_m = v(xdut.xn.m)
wrdata settling_fall.txt v(clk) diff xp_m xn_m
let deviation = abs(diff - ($final_minus))
let settled_fall = 70.05n
meas tran settled_fall when deviation=$band cross=last from=30.05n to=70.05n
let meas_fall_ns = 1e9*(settled_fall - 30.05n)
print meas_fall_ns
.endc
"}
