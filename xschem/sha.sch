v {xschem version=3.4.5 file_version=1.2 written by bin/lamhold size from specs/sha.spec, do not edit}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 120 0 0 {name=p4 lab=INN}
C {opin.sym} -200 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} -200 200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -200 240 0 0 {name=p7 lab=CLK}
C {ipin.sym} -200 280 0 0 {name=p8 lab=IBIAS}
C {sha_channel.sym} 0 0 0 0 {name=XP}
N -100 -60 -120 -60 {lab=VDD}
C {lab_pin.sym} -120 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -100 -40 -120 -40 {lab=VSS}
C {lab_pin.sym} -120 -40 0 0 {name=l2 sig_type=std_logic lab=VSS}
N -100 -20 -120 -20 {lab=INP}
C {lab_pin.sym} -120 -20 0 0 {name=l3 sig_type=std_logic lab=INP}
N 100 -60 120 -60 {lab=OUTP}
C {lab_pin.sym} 120 -60 0 1 {name=l4 sig_type=std_logic lab=OUTP}
N -100 0 -120 0 {lab=PHA}
C {lab_pin.sym} -120 0 0 0 {name=l5 sig_type=std_logic lab=PHA}
N -100 20 -120 20 {lab=PHAB}
C {lab_pin.sym} -120 20 0 0 {name=l6 sig_type=std_logic lab=PHAB}
N -100 40 -120 40 {lab=PHB}
C {lab_pin.sym} -120 40 0 0 {name=l7 sig_type=std_logic lab=PHB}
N -100 60 -120 60 {lab=PHBB}
C {lab_pin.sym} -120 60 0 0 {name=l8 sig_type=std_logic lab=PHBB}
N -100 80 -120 80 {lab=NOUT}
C {lab_pin.sym} -120 80 0 0 {name=l9 sig_type=std_logic lab=NOUT}
N -100 100 -120 100 {lab=NSW}
C {lab_pin.sym} -120 100 0 0 {name=l10 sig_type=std_logic lab=NSW}
N -100 120 -120 120 {lab=VB1}
C {lab_pin.sym} -120 120 0 0 {name=l11 sig_type=std_logic lab=VB1}
N -100 140 -120 140 {lab=VB2}
C {lab_pin.sym} -120 140 0 0 {name=l12 sig_type=std_logic lab=VB2}
N -100 160 -120 160 {lab=VX}
C {lab_pin.sym} -120 160 0 0 {name=l13 sig_type=std_logic lab=VX}
C {sha_channel.sym} 520 0 0 0 {name=XN}
N 420 -60 400 -60 {lab=VDD}
C {lab_pin.sym} 400 -60 0 0 {name=l14 sig_type=std_logic lab=VDD}
N 420 -40 400 -40 {lab=VSS}
C {lab_pin.sym} 400 -40 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 420 -20 400 -20 {lab=INN}
C {lab_pin.sym} 400 -20 0 0 {name=l16 sig_type=std_logic lab=INN}
N 620 -60 640 -60 {lab=OUTN}
C {lab_pin.sym} 640 -60 0 1 {name=l17 sig_type=std_logic lab=OUTN}
N 420 0 400 0 {lab=PHA}
C {lab_pin.sym} 400 0 0 0 {name=l18 sig_type=std_logic lab=PHA}
N 420 20 400 20 {lab=PHAB}
C {lab_pin.sym} 400 20 0 0 {name=l19 sig_type=std_logic lab=PHAB}
N 420 40 400 40 {lab=PHB}
C {lab_pin.sym} 400 40 0 0 {name=l20 sig_type=std_logic lab=PHB}
N 420 60 400 60 {lab=PHBB}
C {lab_pin.sym} 400 60 0 0 {name=l21 sig_type=std_logic lab=PHBB}
N 420 80 400 80 {lab=NOUT}
C {lab_pin.sym} 400 80 0 0 {name=l22 sig_type=std_logic lab=NOUT}
N 420 100 400 100 {lab=NSW}
C {lab_pin.sym} 400 100 0 0 {name=l23 sig_type=std_logic lab=NSW}
N 420 120 400 120 {lab=VB1}
C {lab_pin.sym} 400 120 0 0 {name=l24 sig_type=std_logic lab=VB1}
N 420 140 400 140 {lab=VB2}
C {lab_pin.sym} 400 140 0 0 {name=l25 sig_type=std_logic lab=VB2}
N 420 160 400 160 {lab=VX}
C {lab_pin.sym} 400 160 0 0 {name=l26 sig_type=std_logic lab=VX}
C {sha_bias.sym} 1040 0 0 0 {name=XBIAS}
N 940 -60 920 -60 {lab=VDD}
C {lab_pin.sym} 920 -60 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 940 -40 920 -40 {lab=VSS}
C {lab_pin.sym} 920 -40 0 0 {name=l28 sig_type=std_logic lab=VSS}
N 940 -20 920 -20 {lab=IBIAS}
C {lab_pin.sym} 920 -20 0 0 {name=l29 sig_type=std_logic lab=IBIAS}
N 940 0 920 0 {lab=PHB}
C {lab_pin.sym} 920 0 0 0 {name=l30 sig_type=std_logic lab=PHB}
N 1140 -60 1160 -60 {lab=NOUT}
C {lab_pin.sym} 1160 -60 0 1 {name=l31 sig_type=std_logic lab=NOUT}
N 1140 -40 1160 -40 {lab=NSW}
C {lab_pin.sym} 1160 -40 0 1 {name=l32 sig_type=std_logic lab=NSW}
N 1140 -20 1160 -20 {lab=VB1}
C {lab_pin.sym} 1160 -20 0 1 {name=l33 sig_type=std_logic lab=VB1}
N 1140 0 1160 0 {lab=VB2}
C {lab_pin.sym} 1160 0 0 1 {name=l34 sig_type=std_logic lab=VB2}
N 1140 20 1160 20 {lab=VX}
C {lab_pin.sym} 1160 20 0 1 {name=l35 sig_type=std_logic lab=VX}
C {sha_phases.sym} 1560 0 0 0 {name=XPH}
N 1460 -60 1440 -60 {lab=VDD}
C {lab_pin.sym} 1440 -60 0 0 {name=l36 sig_type=std_logic lab=VDD}
N 1460 -40 1440 -40 {lab=VSS}
C {lab_pin.sym} 1440 -40 0 0 {name=l37 sig_type=std_logic lab=VSS}
N 1460 -20 1440 -20 {lab=CLK}
C {lab_pin.sym} 1440 -20 0 0 {name=l38 sig_type=std_logic lab=CLK}
N 1660 -60 1680 -60 {lab=PHA}
C {lab_pin.sym} 1680 -60 0 1 {name=l39 sig_type=std_logic lab=PHA}
N 1660 -40 1680 -40 {lab=PHAB}
C {lab_pin.sym} 1680 -40 0 1 {name=l40 sig_type=std_logic lab=PHAB}
N 1660 -20 1680 -20 {lab=PHB}
C {lab_pin.sym} 1680 -20 0 1 {name=l41 sig_type=std_logic lab=PHB}
N 1660 0 1680 0 {lab=PHBB}
C {lab_pin.sym} 1680 0 0 1 {name=l42 sig_type=std_logic lab=PHBB}
