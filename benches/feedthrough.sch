v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sha hold-mode feedthrough of a full-scale 24 MHz input} -400 -300 0 0 0.4 0.4 {}
T {CLK starts high, so the operating point is an acquisition, and falls once at 5 ns.} -400 -260 0 0 0.25 0.25 {}
T {Four input periods from 35 ns go to feedthrough.txt for benches/feedthrough.tcl.} -400 -235 0 0 0.25 0.25 {}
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
C {vsource.sym} -200 200 0 0 {name=VCLK value="pwl(0 \{vdd\} 5n \{vdd\} 5.1n 0)"}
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
.param fin=24e6
.csparam period=\{1/fin\}
.control
* V_B1 and the output followers settle within 25 ns of the hold edge at
* ss_hot, so the record starts 30 ns after it
option reltol=1e-4
let start = 35n
let stop = start + 4*period + 50p
tran 50p $&stop $&start
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata feedthrough.txt vout vin

* the same figure a second way, for the tests: the droop from the means
* of the first and last period, then the quadrature integrals
let t0 = time[0]
let t1 = t0 + period
let t3 = t0 + 3*period
let t4 = t0 + 4*period
meas tran first_mean avg vout from=$&t0 to=$&t1
meas tran last_mean avg vout from=$&t3 to=$&t4
let slope = (last_mean - first_mean)/(3*period)
let flat = vout - slope*(time - t0 - 2*period)
let phase = 2*pi*time/period
let out_c = flat*cos(phase)
let out_s = flat*sin(phase)
let in_c = vin*cos(phase)
let in_s = vin*sin(phase)
meas tran out_cos integ out_c from=$&t0 to=$&t4
meas tran out_sin integ out_s from=$&t0 to=$&t4
meas tran in_cos integ in_c from=$&t0 to=$&t4
meas tran in_sin integ in_s from=$&t0 to=$&t4
let feedthrough_meas_db = 20*log10(sqrt(out_cos^2 + out_sin^2)/sqrt(in_cos^2 + in_sin^2))
print feedthrough_meas_db
.endc
"}
