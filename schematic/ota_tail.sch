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
C {opin.sym} -400 280 0 0 {name=p8 lab=BOOSTB}
C {ipin.sym} -400 320 0 0 {name=p9 lab=PDB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M9
L=2
W=2
nf=1
mult=21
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
L=2
W=2
nf=1
mult=21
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CC1 model=cap_mim_m3_1 W=14.22 L=14.22 MF=1 spiceprefix=X}
N 600 -30 600 -50 {lab=X1}
C {lab_pin.sym} 600 -50 0 1 {name=l9 sig_type=std_logic lab=X1}
N 600 30 600 50 {lab=INP}
C {lab_pin.sym} 600 50 0 1 {name=l10 sig_type=std_logic lab=INP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CC2 model=cap_mim_m3_1 W=14.22 L=14.22 MF=1 spiceprefix=X}
N 0 230 0 210 {lab=X2}
C {lab_pin.sym} 0 210 0 1 {name=l11 sig_type=std_logic lab=X2}
N 0 290 0 310 {lab=INN}
C {lab_pin.sym} 0 310 0 1 {name=l12 sig_type=std_logic lab=INN}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 260 0 0 {name=RB1 L=324.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 300 230 300 210 {lab=X1}
C {lab_pin.sym} 300 210 0 1 {name=l13 sig_type=std_logic lab=X1}
N 300 290 300 310 {lab=VBP}
C {lab_pin.sym} 300 310 0 1 {name=l14 sig_type=std_logic lab=VBP}
N 280 260 250 260 {lab=VSS}
C {lab_pin.sym} 250 260 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 260 0 0 {name=RB2 L=324.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 600 230 600 210 {lab=X2}
C {lab_pin.sym} 600 210 0 1 {name=l16 sig_type=std_logic lab=X2}
N 600 290 600 310 {lab=VBP}
C {lab_pin.sym} 600 310 0 1 {name=l17 sig_type=std_logic lab=VBP}
N 580 260 550 260 {lab=VSS}
C {lab_pin.sym} 550 260 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 520 0 0 {name=MS1
L=0.5
W=8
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
N 20 490 20 470 {lab=X1}
C {lab_pin.sym} 20 470 0 1 {name=l19 sig_type=std_logic lab=X1}
N 20 550 20 570 {lab=G1}
C {lab_pin.sym} 20 570 0 1 {name=l20 sig_type=std_logic lab=G1}
N -20 520 -50 520 {lab=BOOSTB}
C {lab_pin.sym} -50 520 0 0 {name=l21 sig_type=std_logic lab=BOOSTB}
N 20 520 50 520 {lab=VDD}
C {lab_pin.sym} 50 520 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 520 0 0 {name=MS2
L=0.5
W=8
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
N 320 490 320 470 {lab=X2}
C {lab_pin.sym} 320 470 0 1 {name=l23 sig_type=std_logic lab=X2}
N 320 550 320 570 {lab=G2}
C {lab_pin.sym} 320 570 0 1 {name=l24 sig_type=std_logic lab=G2}
N 280 520 250 520 {lab=BOOSTB}
C {lab_pin.sym} 250 520 0 0 {name=l25 sig_type=std_logic lab=BOOSTB}
N 320 520 350 520 {lab=VDD}
C {lab_pin.sym} 350 520 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 520 0 0 {name=MS3
L=0.5
W=8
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
N 620 490 620 470 {lab=VBP}
C {lab_pin.sym} 620 470 0 1 {name=l27 sig_type=std_logic lab=VBP}
N 620 550 620 570 {lab=G1}
C {lab_pin.sym} 620 570 0 1 {name=l28 sig_type=std_logic lab=G1}
N 580 520 550 520 {lab=BOOST}
C {lab_pin.sym} 550 520 0 0 {name=l29 sig_type=std_logic lab=BOOST}
N 620 520 650 520 {lab=VDD}
C {lab_pin.sym} 650 520 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 780 0 0 {name=MS4
L=0.5
W=8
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
N 20 750 20 730 {lab=VBP}
C {lab_pin.sym} 20 730 0 1 {name=l31 sig_type=std_logic lab=VBP}
N 20 810 20 830 {lab=G2}
C {lab_pin.sym} 20 830 0 1 {name=l32 sig_type=std_logic lab=G2}
N -20 780 -50 780 {lab=BOOST}
C {lab_pin.sym} -50 780 0 0 {name=l33 sig_type=std_logic lab=BOOST}
N 20 780 50 780 {lab=VDD}
C {lab_pin.sym} 50 780 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 780 0 0 {name=MS5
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
N 320 750 320 730 {lab=VDD}
C {lab_pin.sym} 320 730 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 320 810 320 830 {lab=G1}
C {lab_pin.sym} 320 830 0 1 {name=l36 sig_type=std_logic lab=G1}
N 280 780 250 780 {lab=PDB}
C {lab_pin.sym} 250 780 0 0 {name=l37 sig_type=std_logic lab=PDB}
N 320 780 350 780 {lab=VDD}
C {lab_pin.sym} 350 780 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 780 0 0 {name=MS6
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
N 620 750 620 730 {lab=VDD}
C {lab_pin.sym} 620 730 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 620 810 620 830 {lab=G2}
C {lab_pin.sym} 620 830 0 1 {name=l40 sig_type=std_logic lab=G2}
N 580 780 550 780 {lab=PDB}
C {lab_pin.sym} 550 780 0 0 {name=l41 sig_type=std_logic lab=PDB}
N 620 780 650 780 {lab=VDD}
C {lab_pin.sym} 650 780 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1040 0 0 {name=MS7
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
N 20 1010 20 990 {lab=VDD}
C {lab_pin.sym} 20 990 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 20 1070 20 1090 {lab=TAIL}
C {lab_pin.sym} 20 1090 0 1 {name=l44 sig_type=std_logic lab=TAIL}
N -20 1040 -50 1040 {lab=PDB}
C {lab_pin.sym} -50 1040 0 0 {name=l45 sig_type=std_logic lab=PDB}
N 20 1040 50 1040 {lab=VDD}
C {lab_pin.sym} 50 1040 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1040 0 0 {name=MNB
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
N 320 1010 320 990 {lab=BOOSTB}
C {lab_pin.sym} 320 990 0 1 {name=l47 sig_type=std_logic lab=BOOSTB}
N 320 1070 320 1090 {lab=VSS}
C {lab_pin.sym} 320 1090 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 280 1040 250 1040 {lab=BOOST}
C {lab_pin.sym} 250 1040 0 0 {name=l49 sig_type=std_logic lab=BOOST}
N 320 1040 350 1040 {lab=VSS}
C {lab_pin.sym} 350 1040 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1040 0 0 {name=MPB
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
N 620 1010 620 990 {lab=VDD}
C {lab_pin.sym} 620 990 0 1 {name=l51 sig_type=std_logic lab=VDD}
N 620 1070 620 1090 {lab=BOOSTB}
C {lab_pin.sym} 620 1090 0 1 {name=l52 sig_type=std_logic lab=BOOSTB}
N 580 1040 550 1040 {lab=BOOST}
C {lab_pin.sym} 550 1040 0 0 {name=l53 sig_type=std_logic lab=BOOST}
N 620 1040 650 1040 {lab=VDD}
C {lab_pin.sym} 650 1040 0 1 {name=l54 sig_type=std_logic lab=VDD}
