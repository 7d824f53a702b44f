v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {opin.sym} -400 160 0 0 {name=p5 lab=TAIL}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VBP}
C {ipin.sym} -400 240 0 0 {name=p7 lab=BOOST}
C {ipin.sym} -400 280 0 0 {name=p8 lab=PDB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M9
L=3
W=1
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 20 30 20 50 {lab=TAIL}
C {lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=TAIL}
N -20 0 -50 0 {lab=G1}
C {lab_pin.sym} -50 0 0 0 {name=l3 sig_type=std_logic lab=G1}
N 20 0 50 0 {lab=VDD}
C {lab_pin.sym} 50 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=M10
L=3
W=1
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 320 -30 320 -50 {lab=VDD}
C {lab_pin.sym} 320 -50 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 320 30 320 50 {lab=TAIL}
C {lab_pin.sym} 320 50 0 1 {name=l6 sig_type=std_logic lab=TAIL}
N 280 0 250 0 {lab=G2}
C {lab_pin.sym} 250 0 0 0 {name=l7 sig_type=std_logic lab=G2}
N 320 0 350 0 {lab=VDD}
C {lab_pin.sym} 350 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CC1 model=cap_mim_m3_1 W=14.22 L=14.22 MF=1 spiceprefix=X}
N 0 230 0 210 {lab=X1}
C {lab_pin.sym} 0 210 0 1 {name=l9 sig_type=std_logic lab=X1}
N 0 290 0 310 {lab=INP}
C {lab_pin.sym} 0 310 0 1 {name=l10 sig_type=std_logic lab=INP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 260 0 0 {name=CC2 model=cap_mim_m3_1 W=14.22 L=14.22 MF=1 spiceprefix=X}
N 300 230 300 210 {lab=X2}
C {lab_pin.sym} 300 210 0 1 {name=l11 sig_type=std_logic lab=X2}
N 300 290 300 310 {lab=INN}
C {lab_pin.sym} 300 310 0 1 {name=l12 sig_type=std_logic lab=INN}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 520 0 0 {name=RB1 L=324.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 0 490 0 470 {lab=X1}
C {lab_pin.sym} 0 470 0 1 {name=l13 sig_type=std_logic lab=X1}
N 0 550 0 570 {lab=VBP}
C {lab_pin.sym} 0 570 0 1 {name=l14 sig_type=std_logic lab=VBP}
N -20 520 -50 520 {lab=VSS}
C {lab_pin.sym} -50 520 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 520 0 0 {name=RB2 L=324.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 300 490 300 470 {lab=X2}
C {lab_pin.sym} 300 470 0 1 {name=l16 sig_type=std_logic lab=X2}
N 300 550 300 570 {lab=VBP}
C {lab_pin.sym} 300 570 0 1 {name=l17 sig_type=std_logic lab=VBP}
N 280 520 250 520 {lab=VSS}
C {lab_pin.sym} 250 520 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 780 0 0 {name=MS1
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 750 20 730 {lab=X1}
C {lab_pin.sym} 20 730 0 1 {name=l19 sig_type=std_logic lab=X1}
N 20 810 20 830 {lab=G1}
C {lab_pin.sym} 20 830 0 1 {name=l20 sig_type=std_logic lab=G1}
N -20 780 -50 780 {lab=BOOSTB}
C {lab_pin.sym} -50 780 0 0 {name=l21 sig_type=std_logic lab=BOOSTB}
N 20 780 50 780 {lab=VDD}
C {lab_pin.sym} 50 780 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 780 0 0 {name=MS2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 320 750 320 730 {lab=X2}
C {lab_pin.sym} 320 730 0 1 {name=l23 sig_type=std_logic lab=X2}
N 320 810 320 830 {lab=G2}
C {lab_pin.sym} 320 830 0 1 {name=l24 sig_type=std_logic lab=G2}
N 280 780 250 780 {lab=BOOSTB}
C {lab_pin.sym} 250 780 0 0 {name=l25 sig_type=std_logic lab=BOOSTB}
N 320 780 350 780 {lab=VDD}
C {lab_pin.sym} 350 780 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1040 0 0 {name=MS3
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 1010 20 990 {lab=VBP}
C {lab_pin.sym} 20 990 0 1 {name=l27 sig_type=std_logic lab=VBP}
N 20 1070 20 1090 {lab=G1}
C {lab_pin.sym} 20 1090 0 1 {name=l28 sig_type=std_logic lab=G1}
N -20 1040 -50 1040 {lab=BOOST}
C {lab_pin.sym} -50 1040 0 0 {name=l29 sig_type=std_logic lab=BOOST}
N 20 1040 50 1040 {lab=VDD}
C {lab_pin.sym} 50 1040 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1040 0 0 {name=MS4
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 320 1010 320 990 {lab=VBP}
C {lab_pin.sym} 320 990 0 1 {name=l31 sig_type=std_logic lab=VBP}
N 320 1070 320 1090 {lab=G2}
C {lab_pin.sym} 320 1090 0 1 {name=l32 sig_type=std_logic lab=G2}
N 280 1040 250 1040 {lab=BOOST}
C {lab_pin.sym} 250 1040 0 0 {name=l33 sig_type=std_logic lab=BOOST}
N 320 1040 350 1040 {lab=VDD}
C {lab_pin.sym} 350 1040 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1300 0 0 {name=MS5
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 1270 20 1250 {lab=VDD}
C {lab_pin.sym} 20 1250 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 20 1330 20 1350 {lab=G1}
C {lab_pin.sym} 20 1350 0 1 {name=l36 sig_type=std_logic lab=G1}
N -20 1300 -50 1300 {lab=PDB}
C {lab_pin.sym} -50 1300 0 0 {name=l37 sig_type=std_logic lab=PDB}
N 20 1300 50 1300 {lab=VDD}
C {lab_pin.sym} 50 1300 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1300 0 0 {name=MS6
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 320 1270 320 1250 {lab=VDD}
C {lab_pin.sym} 320 1250 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 320 1330 320 1350 {lab=G2}
C {lab_pin.sym} 320 1350 0 1 {name=l40 sig_type=std_logic lab=G2}
N 280 1300 250 1300 {lab=PDB}
C {lab_pin.sym} 250 1300 0 0 {name=l41 sig_type=std_logic lab=PDB}
N 320 1300 350 1300 {lab=VDD}
C {lab_pin.sym} 350 1300 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1560 0 0 {name=MNB
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 1530 20 1510 {lab=BOOSTB}
C {lab_pin.sym} 20 1510 0 1 {name=l43 sig_type=std_logic lab=BOOSTB}
N 20 1590 20 1610 {lab=VSS}
C {lab_pin.sym} 20 1610 0 1 {name=l44 sig_type=std_logic lab=VSS}
N -20 1560 -50 1560 {lab=BOOST}
C {lab_pin.sym} -50 1560 0 0 {name=l45 sig_type=std_logic lab=BOOST}
N 20 1560 50 1560 {lab=VSS}
C {lab_pin.sym} 50 1560 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1560 0 0 {name=MPB
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 320 1530 320 1510 {lab=VDD}
C {lab_pin.sym} 320 1510 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 320 1590 320 1610 {lab=BOOSTB}
C {lab_pin.sym} 320 1610 0 1 {name=l48 sig_type=std_logic lab=BOOSTB}
N 280 1560 250 1560 {lab=BOOST}
C {lab_pin.sym} 250 1560 0 0 {name=l49 sig_type=std_logic lab=BOOST}
N 320 1560 350 1560 {lab=VDD}
C {lab_pin.sym} 350 1560 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1820 0 0 {name=MS7
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 1790 20 1770 {lab=VDD}
C {lab_pin.sym} 20 1770 0 1 {name=l51 sig_type=std_logic lab=VDD}
N 20 1850 20 1870 {lab=TAIL}
C {lab_pin.sym} 20 1870 0 1 {name=l52 sig_type=std_logic lab=TAIL}
N -20 1820 -50 1820 {lab=PDB}
C {lab_pin.sym} -50 1820 0 0 {name=l53 sig_type=std_logic lab=PDB}
N 20 1820 50 1820 {lab=VDD}
C {lab_pin.sym} 50 1820 0 1 {name=l54 sig_type=std_logic lab=VDD}
