v {xschem version=3.4.5 file_version=1.2 written by bin/lamhold size from specs/sha.spec, do not edit}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=IN}
C {opin.sym} -200 120 0 0 {name=p4 lab=OUT}
C {ipin.sym} -200 160 0 0 {name=p5 lab=PHA}
C {ipin.sym} -200 200 0 0 {name=p6 lab=PHAB}
C {ipin.sym} -200 240 0 0 {name=p7 lab=PHB}
C {ipin.sym} -200 280 0 0 {name=p8 lab=PHBB}
C {ipin.sym} -200 320 0 0 {name=p9 lab=NOUT}
C {ipin.sym} -200 360 0 0 {name=p10 lab=NSW}
C {ipin.sym} -200 400 0 0 {name=p11 lab=VB1}
C {ipin.sym} -200 440 0 0 {name=p12 lab=VB2}
C {ipin.sym} -200 480 0 0 {name=p13 lab=VX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=XBIN W=165 L=0.5 nf=11 mult=1 ad=26.1 as=26.1 pd=183.5 ps=183.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=VDD}
N -20 0 -40 0 {lab=IN}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=IN}
N 20 30 20 50 {lab=M}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=M}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=XSW W=40 L=0.5 nf=4 mult=1 ad=8.7 as=5.8 pd=61.74 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 280 -30 280 -50 {lab=M}
C {lab_pin.sym} 280 -50 1 0 {name=l5 sig_type=std_logic lab=M}
N 240 0 220 0 {lab=PHB}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=PHB}
N 280 30 280 50 {lab=SD}
C {lab_pin.sym} 280 50 3 0 {name=l7 sig_type=std_logic lab=SD}
N 280 0 300 0 {lab=VSS}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=XST W=40 L=0.5 nf=4 mult=1 ad=8.7 as=5.8 pd=61.74 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 540 -30 540 -50 {lab=VX}
C {lab_pin.sym} 540 -50 1 0 {name=l9 sig_type=std_logic lab=VX}
N 500 0 480 0 {lab=PHBB}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=PHBB}
N 540 30 540 50 {lab=SD}
C {lab_pin.sym} 540 50 3 0 {name=l11 sig_type=std_logic lab=SD}
N 540 0 560 0 {lab=VSS}
C {lab_pin.sym} 560 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=XSINK W=575 L=2.5 nf=23 mult=1 ad=87 as=87 pd=607 ps=607 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 800 -30 800 -50 {lab=SD}
C {lab_pin.sym} 800 -50 1 0 {name=l13 sig_type=std_logic lab=SD}
N 760 0 740 0 {lab=NSW}
C {lab_pin.sym} 740 0 0 0 {name=l14 sig_type=std_logic lab=NSW}
N 800 30 800 50 {lab=VSS}
C {lab_pin.sym} 800 50 3 0 {name=l15 sig_type=std_logic lab=VSS}
N 800 0 820 0 {lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=XS1 W=190 L=0.5 nf=19 mult=1 ad=29 as=29 pd=205.8 ps=205.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 1060 30 1060 50 {lab=M}
C {lab_pin.sym} 1060 50 3 0 {name=l17 sig_type=std_logic lab=M}
N 1020 0 1000 0 {lab=PHB}
C {lab_pin.sym} 1000 0 0 0 {name=l18 sig_type=std_logic lab=PHB}
N 1060 -30 1060 -50 {lab=VB1}
C {lab_pin.sym} 1060 -50 1 0 {name=l19 sig_type=std_logic lab=VB1}
N 1060 0 1080 0 {lab=VDD}
C {lab_pin.sym} 1080 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=XCH W=23.1 L=23.1 MF=1 model=cap_mim_m3_1 spiceprefix=""}
N 1300 -30 1300 -50 {lab=N}
C {lab_pin.sym} 1300 -50 1 0 {name=l21 sig_type=std_logic lab=N}
N 1300 30 1300 50 {lab=M}
C {lab_pin.sym} 1300 50 3 0 {name=l22 sig_type=std_logic lab=M}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=XS2 W=25 L=0.5 nf=5 mult=1 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 20 190 20 170 {lab=N}
C {lab_pin.sym} 20 170 1 0 {name=l23 sig_type=std_logic lab=N}
N -20 220 -40 220 {lab=PHA}
C {lab_pin.sym} -40 220 0 0 {name=l24 sig_type=std_logic lab=PHA}
N 20 250 20 270 {lab=VB2}
C {lab_pin.sym} 20 270 3 0 {name=l25 sig_type=std_logic lab=VB2}
N 20 220 40 220 {lab=VSS}
C {lab_pin.sym} 40 220 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 220 0 0 {name=XS2P W=25 L=0.5 nf=5 mult=1 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 280 250 280 270 {lab=N}
C {lab_pin.sym} 280 270 3 0 {name=l27 sig_type=std_logic lab=N}
N 240 220 220 220 {lab=PHAB}
C {lab_pin.sym} 220 220 0 0 {name=l28 sig_type=std_logic lab=PHAB}
N 280 190 280 170 {lab=VB2}
C {lab_pin.sym} 280 170 1 0 {name=l29 sig_type=std_logic lab=VB2}
N 280 220 300 220 {lab=VDD}
C {lab_pin.sym} 300 220 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 220 0 0 {name=XBOUT W=40 L=0.5 nf=4 mult=1 ad=8.7 as=5.8 pd=61.74 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 540 190 540 170 {lab=VDD}
C {lab_pin.sym} 540 170 1 0 {name=l31 sig_type=std_logic lab=VDD}
N 500 220 480 220 {lab=N}
C {lab_pin.sym} 480 220 0 0 {name=l32 sig_type=std_logic lab=N}
N 540 250 540 270 {lab=OUT}
C {lab_pin.sym} 540 270 3 0 {name=l33 sig_type=std_logic lab=OUT}
N 540 220 560 220 {lab=VSS}
C {lab_pin.sym} 560 220 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 220 0 0 {name=XOSINK W=275 L=2.5 nf=11 mult=1 ad=43.5 as=43.5 pd=303.5 ps=303.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 800 190 800 170 {lab=OUT}
C {lab_pin.sym} 800 170 1 0 {name=l35 sig_type=std_logic lab=OUT}
N 760 220 740 220 {lab=NOUT}
C {lab_pin.sym} 740 220 0 0 {name=l36 sig_type=std_logic lab=NOUT}
N 800 250 800 270 {lab=VSS}
C {lab_pin.sym} 800 270 3 0 {name=l37 sig_type=std_logic lab=VSS}
N 800 220 820 220 {lab=VSS}
C {lab_pin.sym} 820 220 0 1 {name=l38 sig_type=std_logic lab=VSS}
