v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sha THD of held samples, a coherent 4.902 MHz full-scale sine at 50 MS/s} -400 -300 0 0 0.4 0.4 {}
T {5 cycles in 51 samples. After a warm-up of 20 periods, two records of 51 hold phases go to thd.txt,} -400 -260 0 0 0.25 0.25 {}
T {and benches/thd.tcl reads one sample 0.5 ns before each acquisition edge and compares the records.} -400 -235 0 0 0.25 0.25 {}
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
.param fs=50e6 count=51 cycles=5 warmup=20
.param fin=\{cycles*fs/count\}
* the wave starts 5 ns into the acquisition before the first record and
* ends 0.45 ns after the acquisition edge that closes the second one
.csparam start=\{(warmup+0.25)/fs\}
.csparam stop=\{(warmup+2*count)/fs+0.5n\}
.csparam probe=\{(warmup+count+1)/fs+50p-0.5n\}
* 200 ps steps read THD on the extraction within 0.015 dB of 10 ps steps
* at reltol 1e-5 at each corner, in four fifths of the time of 50 ps steps
.option reltol=1e-4
.control
tran 200p $&stop $&start 200p
let diff = v(outp) - v(outn)
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
* 15 digits, because steps after a clock edge can be shorter than the
* default 9 digits of time tell apart
set numdgt=15
wrdata thd.txt v(clk) diff vin

* the first sample of the second record as ngspice reads it, which the
* tests hold against the post script's pick
meas tran probe_v find diff at=$&probe
.endc
"}
