v {xschem version=3.4.5 file_version=1.2 written by bin/lamhold size from specs/sha.spec, do not edit}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -200 120 0 0 {name=p4 lab=PHB}
C {opin.sym} -200 160 0 0 {name=p5 lab=NOUT}
C {opin.sym} -200 200 0 0 {name=p6 lab=NSW}
C {opin.sym} -200 240 0 0 {name=p7 lab=VB1}
C {opin.sym} -200 280 0 0 {name=p8 lab=VB2}
C {opin.sym} -200 320 0 0 {name=p9 lab=VX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=XREF W=50 L=2.5 nf=2 mult=1 ad=14.5 as=7.25 pd=101.2 ps=50.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 20 -30 20 -50 {lab=IBIAS}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=IBIAS}
N -20 0 -40 0 {lab=IBIAS}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
N 20 30 20 50 {lab=VSS}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=VSS}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=XB1 W=80 L=0.5 nf=8 mult=1 ad=14.5 as=11.6 pd=102.9 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 280 -30 280 -50 {lab=VDD}
C {lab_pin.sym} 280 -50 1 0 {name=l5 sig_type=std_logic lab=VDD}
N 240 0 220 0 {lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=VDD}
N 280 30 280 50 {lab=VB1}
C {lab_pin.sym} 280 50 3 0 {name=l7 sig_type=std_logic lab=VB1}
N 280 0 300 0 {lab=VSS}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=XB1SINK W=200 L=2.5 nf=8 mult=1 ad=36.25 as=29 pd=252.9 ps=202.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 540 -30 540 -50 {lab=VB1}
C {lab_pin.sym} 540 -50 1 0 {name=l9 sig_type=std_logic lab=VB1}
N 500 0 480 0 {lab=IBIAS}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
N 540 30 540 50 {lab=VSS}
C {lab_pin.sym} 540 50 3 0 {name=l11 sig_type=std_logic lab=VSS}
N 540 0 560 0 {lab=VSS}
C {lab_pin.sym} 560 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=XPDN W=50 L=2.5 nf=2 mult=1 ad=14.5 as=7.25 pd=101.2 ps=50.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 800 -30 800 -50 {lab=PB}
C {lab_pin.sym} 800 -50 1 0 {name=l13 sig_type=std_logic lab=PB}
N 760 0 740 0 {lab=IBIAS}
C {lab_pin.sym} 740 0 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
N 800 30 800 50 {lab=VSS}
C {lab_pin.sym} 800 50 3 0 {name=l15 sig_type=std_logic lab=VSS}
N 800 0 820 0 {lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=XPREF W=20 L=1 nf=2 mult=1 ad=5.8 as=2.9 pd=41.16 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 1060 30 1060 50 {lab=PB}
C {lab_pin.sym} 1060 50 3 0 {name=l17 sig_type=std_logic lab=PB}
N 1020 0 1000 0 {lab=PB}
C {lab_pin.sym} 1000 0 0 0 {name=l18 sig_type=std_logic lab=PB}
N 1060 -30 1060 -50 {lab=VDD}
C {lab_pin.sym} 1060 -50 1 0 {name=l19 sig_type=std_logic lab=VDD}
N 1060 0 1080 0 {lab=VDD}
C {lab_pin.sym} 1080 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=XB2SRC W=40 L=1 nf=4 mult=1 ad=8.7 as=5.8 pd=61.74 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 1320 30 1320 50 {lab=VB2}
C {lab_pin.sym} 1320 50 3 0 {name=l21 sig_type=std_logic lab=VB2}
N 1280 0 1260 0 {lab=PB}
C {lab_pin.sym} 1260 0 0 0 {name=l22 sig_type=std_logic lab=PB}
N 1320 -30 1320 -50 {lab=VDD}
C {lab_pin.sym} 1320 -50 1 0 {name=l23 sig_type=std_logic lab=VDD}
N 1320 0 1340 0 {lab=VDD}
C {lab_pin.sym} 1340 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=XSWSRC W=40 L=1 nf=4 mult=1 ad=8.7 as=5.8 pd=61.74 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 20 250 20 270 {lab=NSW}
C {lab_pin.sym} 20 270 3 0 {name=l25 sig_type=std_logic lab=NSW}
N -20 220 -40 220 {lab=PB}
C {lab_pin.sym} -40 220 0 0 {name=l26 sig_type=std_logic lab=PB}
N 20 190 20 170 {lab=VDD}
C {lab_pin.sym} 20 170 1 0 {name=l27 sig_type=std_logic lab=VDD}
N 20 220 40 220 {lab=VDD}
C {lab_pin.sym} 40 220 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 220 0 0 {name=XSWREF W=100 L=2.5 nf=4 mult=1 ad=21.75 as=14.5 pd=151.7 ps=101.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 280 190 280 170 {lab=NSW}
C {lab_pin.sym} 280 170 1 0 {name=l29 sig_type=std_logic lab=NSW}
N 240 220 220 220 {lab=NSW}
C {lab_pin.sym} 220 220 0 0 {name=l30 sig_type=std_logic lab=NSW}
N 280 250 280 270 {lab=VSS}
C {lab_pin.sym} 280 270 3 0 {name=l31 sig_type=std_logic lab=VSS}
N 280 220 300 220 {lab=VSS}
C {lab_pin.sym} 300 220 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 220 0 0 {name=XVX W=120 L=0.5 nf=8 mult=1 ad=21.75 as=17.4 pd=152.9 ps=122.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 540 190 540 170 {lab=VDD}
C {lab_pin.sym} 540 170 1 0 {name=l33 sig_type=std_logic lab=VDD}
N 500 220 480 220 {lab=VB1}
C {lab_pin.sym} 480 220 0 0 {name=l34 sig_type=std_logic lab=VB1}
N 540 250 540 270 {lab=VX}
C {lab_pin.sym} 540 270 3 0 {name=l35 sig_type=std_logic lab=VX}
N 540 220 560 220 {lab=VSS}
C {lab_pin.sym} 560 220 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 220 0 0 {name=XB2 W=40 L=0.5 nf=4 mult=1 ad=8.7 as=5.8 pd=61.74 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 800 250 800 270 {lab=VSS}
C {lab_pin.sym} 800 270 3 0 {name=l37 sig_type=std_logic lab=VSS}
N 760 220 740 220 {lab=VG2}
C {lab_pin.sym} 740 220 0 0 {name=l38 sig_type=std_logic lab=VG2}
N 800 190 800 170 {lab=VB2}
C {lab_pin.sym} 800 170 1 0 {name=l39 sig_type=std_logic lab=VB2}
N 800 220 820 220 {lab=VB2}
C {lab_pin.sym} 820 220 0 1 {name=l40 sig_type=std_logic lab=VB2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 220 0 0 {name=XOSRC W=40 L=1 nf=4 mult=1 ad=8.7 as=5.8 pd=61.74 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 1060 250 1060 270 {lab=NOUT}
C {lab_pin.sym} 1060 270 3 0 {name=l41 sig_type=std_logic lab=NOUT}
N 1020 220 1000 220 {lab=PB}
C {lab_pin.sym} 1000 220 0 0 {name=l42 sig_type=std_logic lab=PB}
N 1060 190 1060 170 {lab=VDD}
C {lab_pin.sym} 1060 170 1 0 {name=l43 sig_type=std_logic lab=VDD}
N 1060 220 1080 220 {lab=VDD}
C {lab_pin.sym} 1080 220 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 220 0 0 {name=XOREF W=100 L=2.5 nf=4 mult=1 ad=21.75 as=14.5 pd=151.7 ps=101.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 1320 190 1320 170 {lab=NOUT}
C {lab_pin.sym} 1320 170 1 0 {name=l45 sig_type=std_logic lab=NOUT}
N 1280 220 1260 220 {lab=NOUT}
C {lab_pin.sym} 1260 220 0 0 {name=l46 sig_type=std_logic lab=NOUT}
N 1320 250 1320 270 {lab=VSS}
C {lab_pin.sym} 1320 270 3 0 {name=l47 sig_type=std_logic lab=VSS}
N 1320 220 1340 220 {lab=VSS}
C {lab_pin.sym} 1340 220 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=XNC W=5.7 L=5.7 MF=1 model=cap_mim_m3_1 spiceprefix=""}
N 0 410 0 390 {lab=NOUT}
C {lab_pin.sym} 0 390 1 0 {name=l49 sig_type=std_logic lab=NOUT}
N 0 470 0 490 {lab=PHB}
C {lab_pin.sym} 0 490 3 0 {name=l50 sig_type=std_logic lab=PHB}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 440 0 0 {name=XRTOP L=40 mult=1 model=res_xhigh_po_0p35 spiceprefix=""}
N 260 470 260 490 {lab=VDD}
C {lab_pin.sym} 260 490 3 0 {name=l51 sig_type=std_logic lab=VDD}
N 260 410 260 390 {lab=VG2}
C {lab_pin.sym} 260 390 1 0 {name=l52 sig_type=std_logic lab=VG2}
N 240 440 220 440 {lab=VSS}
C {lab_pin.sym} 220 440 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 440 0 0 {name=XRBOT L=6.15 mult=1 model=res_xhigh_po_0p35 spiceprefix=""}
N 520 470 520 490 {lab=VG2}
C {lab_pin.sym} 520 490 3 0 {name=l54 sig_type=std_logic lab=VG2}
N 520 410 520 390 {lab=VSS}
C {lab_pin.sym} 520 390 1 0 {name=l55 sig_type=std_logic lab=VSS}
N 500 440 480 440 {lab=VSS}
C {lab_pin.sym} 480 440 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 440 0 0 {name=XDCB1 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=""}
N 780 410 780 390 {lab=VB1}
C {lab_pin.sym} 780 390 1 0 {name=l57 sig_type=std_logic lab=VB1}
N 780 470 780 490 {lab=VSS}
C {lab_pin.sym} 780 490 3 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 440 0 0 {name=XDCB2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=""}
N 1040 410 1040 390 {lab=VB2}
C {lab_pin.sym} 1040 390 1 0 {name=l59 sig_type=std_logic lab=VB2}
N 1040 470 1040 490 {lab=VSS}
C {lab_pin.sym} 1040 490 3 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 440 0 0 {name=XDCB2B W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=""}
N 1300 410 1300 390 {lab=VB2}
C {lab_pin.sym} 1300 390 1 0 {name=l61 sig_type=std_logic lab=VB2}
N 1300 470 1300 490 {lab=VSS}
C {lab_pin.sym} 1300 490 3 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 660 0 0 {name=XDCBIAS W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=""}
N 0 630 0 610 {lab=IBIAS}
C {lab_pin.sym} 0 610 1 0 {name=l63 sig_type=std_logic lab=IBIAS}
N 0 690 0 710 {lab=VSS}
C {lab_pin.sym} 0 710 3 0 {name=l64 sig_type=std_logic lab=VSS}
