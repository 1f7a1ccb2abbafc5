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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=XI0N W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 20 -30 20 -50 {lab=CK1}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=CK1}
N -20 0 -40 0 {lab=CLK}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
N 20 30 20 50 {lab=VSS}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=VSS}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=XI0P W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 280 30 280 50 {lab=CK1}
C {lab_pin.sym} 280 50 3 0 {name=l5 sig_type=std_logic lab=CK1}
N 240 0 220 0 {lab=CLK}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
N 280 -30 280 -50 {lab=VDD}
C {lab_pin.sym} 280 -50 1 0 {name=l7 sig_type=std_logic lab=VDD}
N 280 0 300 0 {lab=VDD}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=XI1N W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 540 -30 540 -50 {lab=CK}
C {lab_pin.sym} 540 -50 1 0 {name=l9 sig_type=std_logic lab=CK}
N 500 0 480 0 {lab=CK1}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=CK1}
N 540 30 540 50 {lab=VSS}
C {lab_pin.sym} 540 50 3 0 {name=l11 sig_type=std_logic lab=VSS}
N 540 0 560 0 {lab=VSS}
C {lab_pin.sym} 560 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=XI1P W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 800 30 800 50 {lab=CK}
C {lab_pin.sym} 800 50 3 0 {name=l13 sig_type=std_logic lab=CK}
N 760 0 740 0 {lab=CK1}
C {lab_pin.sym} 740 0 0 0 {name=l14 sig_type=std_logic lab=CK1}
N 800 -30 800 -50 {lab=VDD}
C {lab_pin.sym} 800 -50 1 0 {name=l15 sig_type=std_logic lab=VDD}
N 800 0 820 0 {lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=XD1N W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 1060 -30 1060 -50 {lab=D1}
C {lab_pin.sym} 1060 -50 1 0 {name=l17 sig_type=std_logic lab=D1}
N 1020 0 1000 0 {lab=CK}
C {lab_pin.sym} 1000 0 0 0 {name=l18 sig_type=std_logic lab=CK}
N 1060 30 1060 50 {lab=VSS}
C {lab_pin.sym} 1060 50 3 0 {name=l19 sig_type=std_logic lab=VSS}
N 1060 0 1080 0 {lab=VSS}
C {lab_pin.sym} 1080 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=XD1P W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 1320 30 1320 50 {lab=D1}
C {lab_pin.sym} 1320 50 3 0 {name=l21 sig_type=std_logic lab=D1}
N 1280 0 1260 0 {lab=CK}
C {lab_pin.sym} 1260 0 0 0 {name=l22 sig_type=std_logic lab=CK}
N 1320 -30 1320 -50 {lab=VDD}
C {lab_pin.sym} 1320 -50 1 0 {name=l23 sig_type=std_logic lab=VDD}
N 1320 0 1340 0 {lab=VDD}
C {lab_pin.sym} 1340 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=XD2N W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 20 190 20 170 {lab=CKD}
C {lab_pin.sym} 20 170 1 0 {name=l25 sig_type=std_logic lab=CKD}
N -20 220 -40 220 {lab=D1}
C {lab_pin.sym} -40 220 0 0 {name=l26 sig_type=std_logic lab=D1}
N 20 250 20 270 {lab=VSS}
C {lab_pin.sym} 20 270 3 0 {name=l27 sig_type=std_logic lab=VSS}
N 20 220 40 220 {lab=VSS}
C {lab_pin.sym} 40 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 220 0 0 {name=XD2P W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 280 250 280 270 {lab=CKD}
C {lab_pin.sym} 280 270 3 0 {name=l29 sig_type=std_logic lab=CKD}
N 240 220 220 220 {lab=D1}
C {lab_pin.sym} 220 220 0 0 {name=l30 sig_type=std_logic lab=D1}
N 280 190 280 170 {lab=VDD}
C {lab_pin.sym} 280 170 1 0 {name=l31 sig_type=std_logic lab=VDD}
N 280 220 300 220 {lab=VDD}
C {lab_pin.sym} 300 220 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 220 0 0 {name=XABN W=10 L=0.5 nf=2 mult=1 ad=2.9 as=1.45 pd=21.16 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 540 190 540 170 {lab=PHAB}
C {lab_pin.sym} 540 170 1 0 {name=l33 sig_type=std_logic lab=PHAB}
N 500 220 480 220 {lab=CK}
C {lab_pin.sym} 480 220 0 0 {name=l34 sig_type=std_logic lab=CK}
N 540 250 540 270 {lab=VSS}
C {lab_pin.sym} 540 270 3 0 {name=l35 sig_type=std_logic lab=VSS}
N 540 220 560 220 {lab=VSS}
C {lab_pin.sym} 560 220 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 220 0 0 {name=XABP W=20 L=0.5 nf=4 mult=1 ad=4.35 as=2.9 pd=31.74 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 800 250 800 270 {lab=PHAB}
C {lab_pin.sym} 800 270 3 0 {name=l37 sig_type=std_logic lab=PHAB}
N 760 220 740 220 {lab=CK}
C {lab_pin.sym} 740 220 0 0 {name=l38 sig_type=std_logic lab=CK}
N 800 190 800 170 {lab=VDD}
C {lab_pin.sym} 800 170 1 0 {name=l39 sig_type=std_logic lab=VDD}
N 800 220 820 220 {lab=VDD}
C {lab_pin.sym} 820 220 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 220 0 0 {name=XAN W=10 L=0.5 nf=2 mult=1 ad=2.9 as=1.45 pd=21.16 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 1060 190 1060 170 {lab=PHA}
C {lab_pin.sym} 1060 170 1 0 {name=l41 sig_type=std_logic lab=PHA}
N 1020 220 1000 220 {lab=PHAB}
C {lab_pin.sym} 1000 220 0 0 {name=l42 sig_type=std_logic lab=PHAB}
N 1060 250 1060 270 {lab=VSS}
C {lab_pin.sym} 1060 270 3 0 {name=l43 sig_type=std_logic lab=VSS}
N 1060 220 1080 220 {lab=VSS}
C {lab_pin.sym} 1080 220 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 220 0 0 {name=XAP W=20 L=0.5 nf=4 mult=1 ad=4.35 as=2.9 pd=31.74 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 1320 250 1320 270 {lab=PHA}
C {lab_pin.sym} 1320 270 3 0 {name=l45 sig_type=std_logic lab=PHA}
N 1280 220 1260 220 {lab=PHAB}
C {lab_pin.sym} 1260 220 0 0 {name=l46 sig_type=std_logic lab=PHAB}
N 1320 190 1320 170 {lab=VDD}
C {lab_pin.sym} 1320 170 1 0 {name=l47 sig_type=std_logic lab=VDD}
N 1320 220 1340 220 {lab=VDD}
C {lab_pin.sym} 1340 220 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=XNO1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 20 410 20 390 {lab=NB}
C {lab_pin.sym} 20 390 1 0 {name=l49 sig_type=std_logic lab=NB}
N -20 440 -40 440 {lab=PHA}
C {lab_pin.sym} -40 440 0 0 {name=l50 sig_type=std_logic lab=PHA}
N 20 470 20 490 {lab=VSS}
C {lab_pin.sym} 20 490 3 0 {name=l51 sig_type=std_logic lab=VSS}
N 20 440 40 440 {lab=VSS}
C {lab_pin.sym} 40 440 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 440 0 0 {name=XNO2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 280 410 280 390 {lab=NB}
C {lab_pin.sym} 280 390 1 0 {name=l53 sig_type=std_logic lab=NB}
N 240 440 220 440 {lab=CKD}
C {lab_pin.sym} 220 440 0 0 {name=l54 sig_type=std_logic lab=CKD}
N 280 470 280 490 {lab=VSS}
C {lab_pin.sym} 280 490 3 0 {name=l55 sig_type=std_logic lab=VSS}
N 280 440 300 440 {lab=VSS}
C {lab_pin.sym} 300 440 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 440 0 0 {name=XNOP1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 540 470 540 490 {lab=NY}
C {lab_pin.sym} 540 490 3 0 {name=l57 sig_type=std_logic lab=NY}
N 500 440 480 440 {lab=PHA}
C {lab_pin.sym} 480 440 0 0 {name=l58 sig_type=std_logic lab=PHA}
N 540 410 540 390 {lab=VDD}
C {lab_pin.sym} 540 390 1 0 {name=l59 sig_type=std_logic lab=VDD}
N 540 440 560 440 {lab=VDD}
C {lab_pin.sym} 560 440 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 440 0 0 {name=XNOP2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 800 470 800 490 {lab=NB}
C {lab_pin.sym} 800 490 3 0 {name=l61 sig_type=std_logic lab=NB}
N 760 440 740 440 {lab=CKD}
C {lab_pin.sym} 740 440 0 0 {name=l62 sig_type=std_logic lab=CKD}
N 800 410 800 390 {lab=NY}
C {lab_pin.sym} 800 390 1 0 {name=l63 sig_type=std_logic lab=NY}
N 800 440 820 440 {lab=VDD}
C {lab_pin.sym} 820 440 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 440 0 0 {name=XB1N W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 1060 410 1060 390 {lab=B1}
C {lab_pin.sym} 1060 390 1 0 {name=l65 sig_type=std_logic lab=B1}
N 1020 440 1000 440 {lab=NB}
C {lab_pin.sym} 1000 440 0 0 {name=l66 sig_type=std_logic lab=NB}
N 1060 470 1060 490 {lab=VSS}
C {lab_pin.sym} 1060 490 3 0 {name=l67 sig_type=std_logic lab=VSS}
N 1060 440 1080 440 {lab=VSS}
C {lab_pin.sym} 1080 440 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 440 0 0 {name=XB1P W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 1320 470 1320 490 {lab=B1}
C {lab_pin.sym} 1320 490 3 0 {name=l69 sig_type=std_logic lab=B1}
N 1280 440 1260 440 {lab=NB}
C {lab_pin.sym} 1260 440 0 0 {name=l70 sig_type=std_logic lab=NB}
N 1320 410 1320 390 {lab=VDD}
C {lab_pin.sym} 1320 390 1 0 {name=l71 sig_type=std_logic lab=VDD}
N 1320 440 1340 440 {lab=VDD}
C {lab_pin.sym} 1340 440 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 660 0 0 {name=XB2N W=10 L=0.5 nf=2 mult=1 ad=2.9 as=1.45 pd=21.16 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 20 630 20 610 {lab=PHBB}
C {lab_pin.sym} 20 610 1 0 {name=l73 sig_type=std_logic lab=PHBB}
N -20 660 -40 660 {lab=B1}
C {lab_pin.sym} -40 660 0 0 {name=l74 sig_type=std_logic lab=B1}
N 20 690 20 710 {lab=VSS}
C {lab_pin.sym} 20 710 3 0 {name=l75 sig_type=std_logic lab=VSS}
N 20 660 40 660 {lab=VSS}
C {lab_pin.sym} 40 660 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 660 0 0 {name=XB2P W=20 L=0.5 nf=4 mult=1 ad=4.35 as=2.9 pd=31.74 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 280 690 280 710 {lab=PHBB}
C {lab_pin.sym} 280 710 3 0 {name=l77 sig_type=std_logic lab=PHBB}
N 240 660 220 660 {lab=B1}
C {lab_pin.sym} 220 660 0 0 {name=l78 sig_type=std_logic lab=B1}
N 280 630 280 610 {lab=VDD}
C {lab_pin.sym} 280 610 1 0 {name=l79 sig_type=std_logic lab=VDD}
N 280 660 300 660 {lab=VDD}
C {lab_pin.sym} 300 660 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 660 0 0 {name=XB3N W=20 L=0.5 nf=2 mult=1 ad=5.8 as=2.9 pd=41.16 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=""}
N 540 630 540 610 {lab=PHB}
C {lab_pin.sym} 540 610 1 0 {name=l81 sig_type=std_logic lab=PHB}
N 500 660 480 660 {lab=PHBB}
C {lab_pin.sym} 480 660 0 0 {name=l82 sig_type=std_logic lab=PHBB}
N 540 690 540 710 {lab=VSS}
C {lab_pin.sym} 540 710 3 0 {name=l83 sig_type=std_logic lab=VSS}
N 540 660 560 660 {lab=VSS}
C {lab_pin.sym} 560 660 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 660 0 0 {name=XB3P W=40 L=0.5 nf=4 mult=1 ad=8.7 as=5.8 pd=61.74 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=""}
N 800 690 800 710 {lab=PHB}
C {lab_pin.sym} 800 710 3 0 {name=l85 sig_type=std_logic lab=PHB}
N 760 660 740 660 {lab=PHBB}
C {lab_pin.sym} 740 660 0 0 {name=l86 sig_type=std_logic lab=PHBB}
N 800 630 800 610 {lab=VDD}
C {lab_pin.sym} 800 610 1 0 {name=l87 sig_type=std_logic lab=VDD}
N 800 660 820 660 {lab=VDD}
C {lab_pin.sym} 820 660 0 1 {name=l88 sig_type=std_logic lab=VDD}
