v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The bare RC sampler: S2's nfet half into C_H from a source resistance, stepped in equivalent time} -400 -300 0 0 0.4 0.4 {}
T {The gate is a pulse of width tau2 with edges of 1 % of tau1. An ideal switch resets C to the level before the step ahead of each window.} -400 -260 0 0 0.25 0.25 {}
T {The input's period is the gate's plus a small slide, so its edge moves by that much against the window each period.} -400 -235 0 0 0.25 0.25 {}
T {bin/lamhold rc_sampler puts in the sizes, the level, the times and the source resistance, and reads v(c) once a period.} -400 -210 0 0 0.25 0.25 {}
C {vsource.sym} -400 0 0 0 {name=VIN value="pulse(\{v0\} \{v0+dv\} \{t_in\} \{edge\} \{edge\} \{pw_in\} \{per+delta\}) ac 1"}
C {lab_pin.sym} -400 -30 0 0 {name=l1 lab=src}
C {lab_pin.sym} -400 30 0 0 {name=l2 lab=0}
C {res.sym} -200 0 0 0 {name=RS value="\{rs\}" m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l3 lab=src}
C {lab_pin.sym} -200 30 0 0 {name=l4 lab=d}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MS
W="\{s2_w\}"
L="\{s2_l\}"
nf="\{s2_nf\}"
mult=1
ad="'int((s2_nf+1)/2) * s2_w/s2_nf * 0.29'"
pd="'2*int((s2_nf+1)/2) * (s2_w/s2_nf + 0.29)'"
as="'int((s2_nf+2)/2) * s2_w/s2_nf * 0.29'"
ps="'2*int((s2_nf+2)/2) * (s2_w/s2_nf + 0.29)'"
nrd="'0.29 / s2_w'" nrs="'0.29 / s2_w'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=c}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=d}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CH W="\{ch_w\}" L="\{ch_l\}" MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=c}
C {lab_pin.sym} 200 30 0 0 {name=l10 lab=0}
C {vsource.sym} -300 200 0 0 {name=VG value="pulse(\{held*vdd\} \{vdd\} \{t_gate\} \{edge\} \{edge\} \{tau2-edge\} \{per\})"}
C {lab_pin.sym} -300 170 0 0 {name=l11 lab=g}
C {lab_pin.sym} -300 230 0 0 {name=l12 lab=0}
C {switch_ngspice.sym} 400 0 0 0 {name=SR model=reset_switch}
C {lab_pin.sym} 400 -30 0 0 {name=l13 lab=c}
C {lab_pin.sym} 400 30 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 360 0 0 0 {name=l15 lab=r}
C {lab_pin.sym} 360 20 0 0 {name=l16 lab=0}
C {vsource.sym} 500 200 0 0 {name=VRST value="\{v0\}"}
C {lab_pin.sym} 500 170 0 0 {name=l17 lab=rst}
C {lab_pin.sym} 500 230 0 0 {name=l18 lab=0}
C {vsource.sym} 400 200 0 0 {name=VR value="pulse(\{reset\} 0 \{t_reset\} \{edge\} \{edge\} \{reset_off\} \{per\})"}
C {lab_pin.sym} 400 170 0 0 {name=l19 lab=r}
C {lab_pin.sym} 400 230 0 0 {name=l20 lab=0}
C {code_shown.sym} 0 360 0 0 {name=levels only_toplevel=false value="tcleval([lamhold_levels])"}
C {code_shown.sym} 0 400 0 0 {name=control only_toplevel=false value="
* the reset: an ideal switch of the bench, off for the window and the reading
.model reset_switch sw vt=0.5 vh=0 ron=1 roff=1e15
.csparam tstep=\{tstep\}
.csparam tstop=\{tstop\}
.csparam tstart=\{tstart\}
.csparam tmax=\{tmax\}
.csparam held=\{held\}
.control
option reltol=1e-6 vntol=1e-9 abstol=1e-15
tran $&tstep $&tstop $&tstart $&tmax
* v(c) on the grid of tstep from tstart: once a period at the reading, or
* on a fine grid where the switch is held on
linearize v(c)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata rc_sampler.txt v(c)
* the switch held on: the 3 dB frequency from the input to C
if held > 0.5
  ac dec 100 1e6 1e11
  meas ac f3db_hz when vdb(c)=-3.0103
end
.endc
"}
