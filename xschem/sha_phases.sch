v {xschem version=3.4.5 file_version=1.2 written by bin/lamhold size from specs/sha.spec, do not edit}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=CLK}
C {opin.sym} -200 120 0 0 {name=p4 lab=PHA}
C {opin.sym} -200 160 0 0 {name=p5 lab=PHAB}
C {opin.sym} -200 200 0 0 {name=p6 lab=PHB}
C {opin.sym} -200 240 0 0 {name=p7 lab=PHBB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=XABN W=10 L=0.5 nf=2 mult=1 ad=2.9 as=1.45 pd=21.16 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 20 -30 20 -50 {lab=PHAB}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=PHAB}
N -20 0 -40 0 {lab=CLK}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
N 20 30 20 50 {lab=VSS}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=VSS}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=XABP W=20 L=0.5 nf=4 mult=1 ad=4.35 as=2.9 pd=31.74 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 280 30 280 50 {lab=PHAB}
C {lab_pin.sym} 280 50 3 0 {name=l5 sig_type=std_logic lab=PHAB}
N 240 0 220 0 {lab=CLK}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
N 280 -30 280 -50 {lab=VDD}
C {lab_pin.sym} 280 -50 1 0 {name=l7 sig_type=std_logic lab=VDD}
N 280 0 300 0 {lab=VDD}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=XAN W=10 L=0.5 nf=2 mult=1 ad=2.9 as=1.45 pd=21.16 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 540 -30 540 -50 {lab=PHA}
C {lab_pin.sym} 540 -50 1 0 {name=l9 sig_type=std_logic lab=PHA}
N 500 0 480 0 {lab=PHAB}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=PHAB}
N 540 30 540 50 {lab=VSS}
C {lab_pin.sym} 540 50 3 0 {name=l11 sig_type=std_logic lab=VSS}
N 540 0 560 0 {lab=VSS}
C {lab_pin.sym} 560 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=XAP W=20 L=0.5 nf=4 mult=1 ad=4.35 as=2.9 pd=31.74 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 800 30 800 50 {lab=PHA}
C {lab_pin.sym} 800 50 3 0 {name=l13 sig_type=std_logic lab=PHA}
N 760 0 740 0 {lab=PHAB}
C {lab_pin.sym} 740 0 0 0 {name=l14 sig_type=std_logic lab=PHAB}
N 800 -30 800 -50 {lab=VDD}
C {lab_pin.sym} 800 -50 1 0 {name=l15 sig_type=std_logic lab=VDD}
N 800 0 820 0 {lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=XNBN W=8 L=0.5 nf=2 mult=1 ad=2.32 as=1.16 pd=17.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 1060 -30 1060 -50 {lab=NB}
C {lab_pin.sym} 1060 -50 1 0 {name=l17 sig_type=std_logic lab=NB}
N 1020 0 1000 0 {lab=PHA}
C {lab_pin.sym} 1000 0 0 0 {name=l18 sig_type=std_logic lab=PHA}
N 1060 30 1060 50 {lab=VSS}
C {lab_pin.sym} 1060 50 3 0 {name=l19 sig_type=std_logic lab=VSS}
N 1060 0 1080 0 {lab=VSS}
C {lab_pin.sym} 1080 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=XNBP W=16 L=0.5 nf=4 mult=1 ad=3.48 as=2.32 pd=25.74 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 1320 30 1320 50 {lab=NB}
C {lab_pin.sym} 1320 50 3 0 {name=l21 sig_type=std_logic lab=NB}
N 1280 0 1260 0 {lab=PHA}
C {lab_pin.sym} 1260 0 0 0 {name=l22 sig_type=std_logic lab=PHA}
N 1320 -30 1320 -50 {lab=VDD}
C {lab_pin.sym} 1320 -50 1 0 {name=l23 sig_type=std_logic lab=VDD}
N 1320 0 1340 0 {lab=VDD}
C {lab_pin.sym} 1340 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=XB3N W=40 L=0.5 nf=4 mult=1 ad=8.7 as=5.8 pd=61.74 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 20 190 20 170 {lab=PHB}
C {lab_pin.sym} 20 170 1 0 {name=l25 sig_type=std_logic lab=PHB}
N -20 220 -40 220 {lab=NB}
C {lab_pin.sym} -40 220 0 0 {name=l26 sig_type=std_logic lab=NB}
N 20 250 20 270 {lab=VSS}
C {lab_pin.sym} 20 270 3 0 {name=l27 sig_type=std_logic lab=VSS}
N 20 220 40 220 {lab=VSS}
C {lab_pin.sym} 40 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 220 0 0 {name=XB3P W=80 L=0.5 nf=8 mult=1 ad=14.5 as=11.6 pd=102.9 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 280 250 280 270 {lab=PHB}
C {lab_pin.sym} 280 270 3 0 {name=l29 sig_type=std_logic lab=PHB}
N 240 220 220 220 {lab=NB}
C {lab_pin.sym} 220 220 0 0 {name=l30 sig_type=std_logic lab=NB}
N 280 190 280 170 {lab=VDD}
C {lab_pin.sym} 280 170 1 0 {name=l31 sig_type=std_logic lab=VDD}
N 280 220 300 220 {lab=VDD}
C {lab_pin.sym} 300 220 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 220 0 0 {name=XB2N W=10 L=0.5 nf=2 mult=1 ad=2.9 as=1.45 pd=21.16 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 540 190 540 170 {lab=PHBB}
C {lab_pin.sym} 540 170 1 0 {name=l33 sig_type=std_logic lab=PHBB}
N 500 220 480 220 {lab=PHA}
C {lab_pin.sym} 480 220 0 0 {name=l34 sig_type=std_logic lab=PHA}
N 540 250 540 270 {lab=VSS}
C {lab_pin.sym} 540 270 3 0 {name=l35 sig_type=std_logic lab=VSS}
N 540 220 560 220 {lab=VSS}
C {lab_pin.sym} 560 220 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 220 0 0 {name=XB2P W=20 L=0.5 nf=4 mult=1 ad=4.35 as=2.9 pd=31.74 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 800 250 800 270 {lab=PHBB}
C {lab_pin.sym} 800 270 3 0 {name=l37 sig_type=std_logic lab=PHBB}
N 760 220 740 220 {lab=PHA}
C {lab_pin.sym} 740 220 0 0 {name=l38 sig_type=std_logic lab=PHA}
N 800 190 800 170 {lab=VDD}
C {lab_pin.sym} 800 170 1 0 {name=l39 sig_type=std_logic lab=VDD}
N 800 220 820 220 {lab=VDD}
C {lab_pin.sym} 820 220 0 1 {name=l40 sig_type=std_logic lab=VDD}
