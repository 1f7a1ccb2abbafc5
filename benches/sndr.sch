v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sha SNDR of held samples, a coherent 24.0 MHz full-scale sine at 50 MS/s with its noise} -400 -300 0 0 0.4 0.4 {}
T {12 cycles in 25 samples. After a warm-up of 20 periods come two records without noise, then two with it.} -400 -260 0 0 0.25 0.25 {}
T {The noise of the noise runs at the corner sits ahead of each input and behind each output, outside sha.} -400 -235 0 0 0.25 0.25 {}
T {bin/lamhold sndr puts in their amplitudes and reads one sample 0.5 ns before each acquisition edge.} -400 -210 0 0 0.25 0.25 {}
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
C {vsource.sym} -400 260 0 0 {name=VINP value="sin(\{vcm\} \{amp\} \{fin\})"}
C {lab_pin.sym} -400 290 0 0 {name=l15 lab=0}
C {vsource_arith.sym} -400 170 0 0 {name=ENINP VOL="v(nz_inp)*v(gate)"}
C {lab_pin.sym} -400 140 0 0 {name=l16 lab=inp}
C {lab_pin.sym} -400 200 0 0 {name=l17 lab=inp_src}
C {vsource.sym} -300 260 0 0 {name=VINN value="sin(\{vcm\} \{-amp\} \{fin\})"}
C {lab_pin.sym} -300 290 0 0 {name=l18 lab=0}
C {vsource_arith.sym} -300 170 0 0 {name=ENINN VOL="v(nz_inn)*v(gate)"}
C {lab_pin.sym} -300 140 0 0 {name=l19 lab=inn}
C {lab_pin.sym} -300 200 0 0 {name=l20 lab=inn_src}
C {lab_pin.sym} -400 230 0 0 {name=l21 lab=inp_src}
C {lab_pin.sym} -300 230 0 0 {name=l22 lab=inn_src}
C {vsource.sym} -200 200 0 0 {name=VCLK value="pulse(\{vdd\} 0 \{0.5/fs-50p\} 100p 100p \{0.5/fs-100p\} \{1/fs\})"}
C {lab_pin.sym} -200 170 0 0 {name=l23 lab=clk}
C {lab_pin.sym} -200 230 0 0 {name=l24 lab=0}
C {capa.sym} 200 0 0 0 {name=CLP value=0.5p m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 200 30 0 0 {name=l26 lab=0}
C {capa.sym} 300 0 0 0 {name=CLN value=0.5p m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 300 30 0 0 {name=l28 lab=0}
C {vsource_arith.sym} 400 0 0 0 {name=ENOUTP VOL="v(nz_outp)*v(gate)"}
C {lab_pin.sym} 400 -30 0 0 {name=l29 lab=outp_r}
C {lab_pin.sym} 400 30 0 0 {name=l30 lab=outp}
C {vsource_arith.sym} 500 0 0 0 {name=ENOUTN VOL="v(nz_outn)*v(gate)"}
C {lab_pin.sym} 500 -30 0 0 {name=l31 lab=outn_r}
C {lab_pin.sym} 500 30 0 0 {name=l32 lab=outn}
C {vsource.sym} 200 260 0 0 {name=VNZINP value="trnoise(\{noise_inp\} \{noise_interval\} 0 0)"}
C {lab_pin.sym} 200 230 0 0 {name=l33 lab=nz_inp}
C {lab_pin.sym} 200 290 0 0 {name=l34 lab=0}
C {vsource.sym} 300 260 0 0 {name=VNZINN value="trnoise(\{noise_inn\} \{noise_interval\} 0 0)"}
C {lab_pin.sym} 300 230 0 0 {name=l35 lab=nz_inn}
C {lab_pin.sym} 300 290 0 0 {name=l36 lab=0}
C {vsource.sym} 400 260 0 0 {name=VNZOUTP value="trnoise(\{noise_outp\} \{noise_interval\} 0 0)"}
C {lab_pin.sym} 400 230 0 0 {name=l37 lab=nz_outp}
C {lab_pin.sym} 400 290 0 0 {name=l38 lab=0}
C {vsource.sym} 500 260 0 0 {name=VNZOUTN value="trnoise(\{noise_outn\} \{noise_interval\} 0 0)"}
C {lab_pin.sym} 500 230 0 0 {name=l39 lab=nz_outn}
C {lab_pin.sym} 500 290 0 0 {name=l40 lab=0}
C {vsource.sym} 600 260 0 0 {name=VGATE value="pwl(0 0 \{gate_on\} 0 \{gate_on+100p\} 1)"}
C {lab_pin.sym} 600 230 0 0 {name=l41 lab=gate}
C {lab_pin.sym} 600 290 0 0 {name=l42 lab=0}
C {code_shown.sym} 0 360 0 0 {name=levels only_toplevel=false value="tcleval([lamhold_levels])"}
C {code_shown.sym} 0 400 0 0 {name=control only_toplevel=false value="
.param fs=50e6 count=25 cycles=12 warmup=20 clean=2 noisy=2
.param fin=\{cycles*fs/count\}
* the noise comes on 0.2 ns before the acquisition edge that opens the
* first record with noise, after the last sample of the records without it
.param gate_on=\{(warmup+clean*count)/fs-0.2n\}
* the wave starts 5 ns into the acquisition before the first record and
* ends 0.45 ns after the acquisition edge that closes the last one
.csparam start=\{(warmup+0.25)/fs\}
.csparam stop=\{(warmup+(clean+noisy)*count)/fs+0.5n\}
* the clock of the thd bench 50 ps early, so that the middle of each of its
* edges meets a trnoise point: where a point falls on the corner of an
* edge, ngspice stops with its time step too small
* the steps of the thd bench
.option reltol=1e-4
.control
tran 200p $&stop $&start 200p
let diff = v(outp_r) - v(outn_r)
* the input at the ideal sources, ahead of the noise
let vin = v(inp_src) - v(inn_src)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata sndr.txt v(clk) diff vin
.endc
"}
