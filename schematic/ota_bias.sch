v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 120 0 0 {name=p4 lab=TAIL}
C {opin.sym} -400 160 0 0 {name=p5 lab=VREF}
C {opin.sym} -400 200 0 0 {name=p6 lab=VBP}
C {opin.sym} -400 240 0 0 {name=p7 lab=VBPC}
C {ipin.sym} -400 280 0 0 {name=p8 lab=PD}
C {ipin.sym} -400 320 0 0 {name=p9 lab=PDB}
C {opin.sym} -400 360 0 0 {name=p10 lab=VPP}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=RN L=66.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 0 -30 0 -50 {lab=IBIAS}
C {lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
N 0 30 0 50 {lab=VREF}
C {lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=VREF}
N -20 0 -50 0 {lab=VSS}
C {lab_pin.sym} -50 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MN0A
L=4
W=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 320 -30 320 -50 {lab=VREF}
C {lab_pin.sym} 320 -50 0 1 {name=l4 sig_type=std_logic lab=VREF}
N 320 30 320 50 {lab=mn0_1}
C {lab_pin.sym} 320 50 0 1 {name=l5 sig_type=std_logic lab=mn0_1}
N 280 0 250 0 {lab=VREF}
C {lab_pin.sym} 250 0 0 0 {name=l6 sig_type=std_logic lab=VREF}
N 320 0 350 0 {lab=VSS}
C {lab_pin.sym} 350 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MN0B
L=4
W=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 620 -30 620 -50 {lab=mn0_1}
C {lab_pin.sym} 620 -50 0 1 {name=l8 sig_type=std_logic lab=mn0_1}
N 620 30 620 50 {lab=mn0_2}
C {lab_pin.sym} 620 50 0 1 {name=l9 sig_type=std_logic lab=mn0_2}
N 580 0 550 0 {lab=VREF}
C {lab_pin.sym} 550 0 0 0 {name=l10 sig_type=std_logic lab=VREF}
N 620 0 650 0 {lab=VSS}
C {lab_pin.sym} 650 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 260 0 0 {name=MN0C
L=4
W=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 230 20 210 {lab=mn0_2}
C {lab_pin.sym} 20 210 0 1 {name=l12 sig_type=std_logic lab=mn0_2}
N 20 290 20 310 {lab=mn0_3}
C {lab_pin.sym} 20 310 0 1 {name=l13 sig_type=std_logic lab=mn0_3}
N -20 260 -50 260 {lab=VREF}
C {lab_pin.sym} -50 260 0 0 {name=l14 sig_type=std_logic lab=VREF}
N 20 260 50 260 {lab=VSS}
C {lab_pin.sym} 50 260 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 260 0 0 {name=MN0D
L=4
W=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 320 230 320 210 {lab=mn0_3}
C {lab_pin.sym} 320 210 0 1 {name=l16 sig_type=std_logic lab=mn0_3}
N 320 290 320 310 {lab=mn0_4}
C {lab_pin.sym} 320 310 0 1 {name=l17 sig_type=std_logic lab=mn0_4}
N 280 260 250 260 {lab=VREF}
C {lab_pin.sym} 250 260 0 0 {name=l18 sig_type=std_logic lab=VREF}
N 320 260 350 260 {lab=VSS}
C {lab_pin.sym} 350 260 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 260 0 0 {name=MN0E
L=4
W=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 620 230 620 210 {lab=mn0_4}
C {lab_pin.sym} 620 210 0 1 {name=l20 sig_type=std_logic lab=mn0_4}
N 620 290 620 310 {lab=mn0_5}
C {lab_pin.sym} 620 310 0 1 {name=l21 sig_type=std_logic lab=mn0_5}
N 580 260 550 260 {lab=VREF}
C {lab_pin.sym} 550 260 0 0 {name=l22 sig_type=std_logic lab=VREF}
N 620 260 650 260 {lab=VSS}
C {lab_pin.sym} 650 260 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 520 0 0 {name=MN0F
L=4
W=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 490 20 470 {lab=mn0_5}
C {lab_pin.sym} 20 470 0 1 {name=l24 sig_type=std_logic lab=mn0_5}
N 20 550 20 570 {lab=mn0_6}
C {lab_pin.sym} 20 570 0 1 {name=l25 sig_type=std_logic lab=mn0_6}
N -20 520 -50 520 {lab=VREF}
C {lab_pin.sym} -50 520 0 0 {name=l26 sig_type=std_logic lab=VREF}
N 20 520 50 520 {lab=VSS}
C {lab_pin.sym} 50 520 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 520 0 0 {name=MN0G
L=4
W=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 320 490 320 470 {lab=mn0_6}
C {lab_pin.sym} 320 470 0 1 {name=l28 sig_type=std_logic lab=mn0_6}
N 320 550 320 570 {lab=mn0_7}
C {lab_pin.sym} 320 570 0 1 {name=l29 sig_type=std_logic lab=mn0_7}
N 280 520 250 520 {lab=VREF}
C {lab_pin.sym} 250 520 0 0 {name=l30 sig_type=std_logic lab=VREF}
N 320 520 350 520 {lab=VSS}
C {lab_pin.sym} 350 520 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 520 0 0 {name=MN0H
L=4
W=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 620 490 620 470 {lab=mn0_7}
C {lab_pin.sym} 620 470 0 1 {name=l32 sig_type=std_logic lab=mn0_7}
N 620 550 620 570 {lab=VSS}
C {lab_pin.sym} 620 570 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 580 520 550 520 {lab=VREF}
C {lab_pin.sym} 550 520 0 0 {name=l34 sig_type=std_logic lab=VREF}
N 620 520 650 520 {lab=VSS}
C {lab_pin.sym} 650 520 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 780 0 0 {name=MN1A
L=4
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 750 20 730 {lab=VBP}
C {lab_pin.sym} 20 730 0 1 {name=l36 sig_type=std_logic lab=VBP}
N 20 810 20 830 {lab=mn1_1}
C {lab_pin.sym} 20 830 0 1 {name=l37 sig_type=std_logic lab=mn1_1}
N -20 780 -50 780 {lab=VREF}
C {lab_pin.sym} -50 780 0 0 {name=l38 sig_type=std_logic lab=VREF}
N 20 780 50 780 {lab=VSS}
C {lab_pin.sym} 50 780 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 780 0 0 {name=MN1B
L=4
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 320 750 320 730 {lab=mn1_1}
C {lab_pin.sym} 320 730 0 1 {name=l40 sig_type=std_logic lab=mn1_1}
N 320 810 320 830 {lab=mn1_2}
C {lab_pin.sym} 320 830 0 1 {name=l41 sig_type=std_logic lab=mn1_2}
N 280 780 250 780 {lab=VREF}
C {lab_pin.sym} 250 780 0 0 {name=l42 sig_type=std_logic lab=VREF}
N 320 780 350 780 {lab=VSS}
C {lab_pin.sym} 350 780 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 780 0 0 {name=MN1C
L=4
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 620 750 620 730 {lab=mn1_2}
C {lab_pin.sym} 620 730 0 1 {name=l44 sig_type=std_logic lab=mn1_2}
N 620 810 620 830 {lab=mn1_3}
C {lab_pin.sym} 620 830 0 1 {name=l45 sig_type=std_logic lab=mn1_3}
N 580 780 550 780 {lab=VREF}
C {lab_pin.sym} 550 780 0 0 {name=l46 sig_type=std_logic lab=VREF}
N 620 780 650 780 {lab=VSS}
C {lab_pin.sym} 650 780 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1040 0 0 {name=MN1D
L=4
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 1010 20 990 {lab=mn1_3}
C {lab_pin.sym} 20 990 0 1 {name=l48 sig_type=std_logic lab=mn1_3}
N 20 1070 20 1090 {lab=mn1_4}
C {lab_pin.sym} 20 1090 0 1 {name=l49 sig_type=std_logic lab=mn1_4}
N -20 1040 -50 1040 {lab=VREF}
C {lab_pin.sym} -50 1040 0 0 {name=l50 sig_type=std_logic lab=VREF}
N 20 1040 50 1040 {lab=VSS}
C {lab_pin.sym} 50 1040 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1040 0 0 {name=MN1E
L=4
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 320 1010 320 990 {lab=mn1_4}
C {lab_pin.sym} 320 990 0 1 {name=l52 sig_type=std_logic lab=mn1_4}
N 320 1070 320 1090 {lab=mn1_5}
C {lab_pin.sym} 320 1090 0 1 {name=l53 sig_type=std_logic lab=mn1_5}
N 280 1040 250 1040 {lab=VREF}
C {lab_pin.sym} 250 1040 0 0 {name=l54 sig_type=std_logic lab=VREF}
N 320 1040 350 1040 {lab=VSS}
C {lab_pin.sym} 350 1040 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1040 0 0 {name=MN1F
L=4
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 620 1010 620 990 {lab=mn1_5}
C {lab_pin.sym} 620 990 0 1 {name=l56 sig_type=std_logic lab=mn1_5}
N 620 1070 620 1090 {lab=mn1_6}
C {lab_pin.sym} 620 1090 0 1 {name=l57 sig_type=std_logic lab=mn1_6}
N 580 1040 550 1040 {lab=VREF}
C {lab_pin.sym} 550 1040 0 0 {name=l58 sig_type=std_logic lab=VREF}
N 620 1040 650 1040 {lab=VSS}
C {lab_pin.sym} 650 1040 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1300 0 0 {name=MN1G
L=4
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 1270 20 1250 {lab=mn1_6}
C {lab_pin.sym} 20 1250 0 1 {name=l60 sig_type=std_logic lab=mn1_6}
N 20 1330 20 1350 {lab=mn1_7}
C {lab_pin.sym} 20 1350 0 1 {name=l61 sig_type=std_logic lab=mn1_7}
N -20 1300 -50 1300 {lab=VREF}
C {lab_pin.sym} -50 1300 0 0 {name=l62 sig_type=std_logic lab=VREF}
N 20 1300 50 1300 {lab=VSS}
C {lab_pin.sym} 50 1300 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1300 0 0 {name=MN1H
L=4
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 320 1270 320 1250 {lab=mn1_7}
C {lab_pin.sym} 320 1250 0 1 {name=l64 sig_type=std_logic lab=mn1_7}
N 320 1330 320 1350 {lab=VSS}
C {lab_pin.sym} 320 1350 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 280 1300 250 1300 {lab=VREF}
C {lab_pin.sym} 250 1300 0 0 {name=l66 sig_type=std_logic lab=VREF}
N 320 1300 350 1300 {lab=VSS}
C {lab_pin.sym} 350 1300 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1300 0 0 {name=MP0A
L=2
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 620 1270 620 1250 {lab=VDD}
C {lab_pin.sym} 620 1250 0 1 {name=l68 sig_type=std_logic lab=VDD}
N 620 1330 620 1350 {lab=mp0_1}
C {lab_pin.sym} 620 1350 0 1 {name=l69 sig_type=std_logic lab=mp0_1}
N 580 1300 550 1300 {lab=VBP}
C {lab_pin.sym} 550 1300 0 0 {name=l70 sig_type=std_logic lab=VBP}
N 620 1300 650 1300 {lab=VDD}
C {lab_pin.sym} 650 1300 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1560 0 0 {name=MP0B
L=2
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 1530 20 1510 {lab=mp0_1}
C {lab_pin.sym} 20 1510 0 1 {name=l72 sig_type=std_logic lab=mp0_1}
N 20 1590 20 1610 {lab=mp0_2}
C {lab_pin.sym} 20 1610 0 1 {name=l73 sig_type=std_logic lab=mp0_2}
N -20 1560 -50 1560 {lab=VBP}
C {lab_pin.sym} -50 1560 0 0 {name=l74 sig_type=std_logic lab=VBP}
N 20 1560 50 1560 {lab=VDD}
C {lab_pin.sym} 50 1560 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1560 0 0 {name=MP0C
L=2
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 320 1530 320 1510 {lab=mp0_2}
C {lab_pin.sym} 320 1510 0 1 {name=l76 sig_type=std_logic lab=mp0_2}
N 320 1590 320 1610 {lab=mp0_3}
C {lab_pin.sym} 320 1610 0 1 {name=l77 sig_type=std_logic lab=mp0_3}
N 280 1560 250 1560 {lab=VBP}
C {lab_pin.sym} 250 1560 0 0 {name=l78 sig_type=std_logic lab=VBP}
N 320 1560 350 1560 {lab=VDD}
C {lab_pin.sym} 350 1560 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1560 0 0 {name=MP0D
L=2
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 620 1530 620 1510 {lab=mp0_3}
C {lab_pin.sym} 620 1510 0 1 {name=l80 sig_type=std_logic lab=mp0_3}
N 620 1590 620 1610 {lab=mp0_4}
C {lab_pin.sym} 620 1610 0 1 {name=l81 sig_type=std_logic lab=mp0_4}
N 580 1560 550 1560 {lab=VBP}
C {lab_pin.sym} 550 1560 0 0 {name=l82 sig_type=std_logic lab=VBP}
N 620 1560 650 1560 {lab=VDD}
C {lab_pin.sym} 650 1560 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1820 0 0 {name=MP0E
L=2
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 1790 20 1770 {lab=mp0_4}
C {lab_pin.sym} 20 1770 0 1 {name=l84 sig_type=std_logic lab=mp0_4}
N 20 1850 20 1870 {lab=mp0_5}
C {lab_pin.sym} 20 1870 0 1 {name=l85 sig_type=std_logic lab=mp0_5}
N -20 1820 -50 1820 {lab=VBP}
C {lab_pin.sym} -50 1820 0 0 {name=l86 sig_type=std_logic lab=VBP}
N 20 1820 50 1820 {lab=VDD}
C {lab_pin.sym} 50 1820 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1820 0 0 {name=MP0F
L=2
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 320 1790 320 1770 {lab=mp0_5}
C {lab_pin.sym} 320 1770 0 1 {name=l88 sig_type=std_logic lab=mp0_5}
N 320 1850 320 1870 {lab=mp0_6}
C {lab_pin.sym} 320 1870 0 1 {name=l89 sig_type=std_logic lab=mp0_6}
N 280 1820 250 1820 {lab=VBP}
C {lab_pin.sym} 250 1820 0 0 {name=l90 sig_type=std_logic lab=VBP}
N 320 1820 350 1820 {lab=VDD}
C {lab_pin.sym} 350 1820 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1820 0 0 {name=MP0G
L=2
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 620 1790 620 1770 {lab=mp0_6}
C {lab_pin.sym} 620 1770 0 1 {name=l92 sig_type=std_logic lab=mp0_6}
N 620 1850 620 1870 {lab=mp0_7}
C {lab_pin.sym} 620 1870 0 1 {name=l93 sig_type=std_logic lab=mp0_7}
N 580 1820 550 1820 {lab=VBP}
C {lab_pin.sym} 550 1820 0 0 {name=l94 sig_type=std_logic lab=VBP}
N 620 1820 650 1820 {lab=VDD}
C {lab_pin.sym} 650 1820 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2080 0 0 {name=MP0H
L=2
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 2050 20 2030 {lab=mp0_7}
C {lab_pin.sym} 20 2030 0 1 {name=l96 sig_type=std_logic lab=mp0_7}
N 20 2110 20 2130 {lab=VBP}
C {lab_pin.sym} 20 2130 0 1 {name=l97 sig_type=std_logic lab=VBP}
N -20 2080 -50 2080 {lab=VBP}
C {lab_pin.sym} -50 2080 0 0 {name=l98 sig_type=std_logic lab=VBP}
N 20 2080 50 2080 {lab=VDD}
C {lab_pin.sym} 50 2080 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2080 0 0 {name=MN2
L=4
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
N 320 2050 320 2030 {lab=VBPC}
C {lab_pin.sym} 320 2030 0 1 {name=l100 sig_type=std_logic lab=VBPC}
N 320 2110 320 2130 {lab=VSS}
C {lab_pin.sym} 320 2130 0 1 {name=l101 sig_type=std_logic lab=VSS}
N 280 2080 250 2080 {lab=VREF}
C {lab_pin.sym} 250 2080 0 0 {name=l102 sig_type=std_logic lab=VREF}
N 320 2080 350 2080 {lab=VSS}
C {lab_pin.sym} 350 2080 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2080 0 0 {name=MP1A
L=4
W=0.6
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
N 620 2050 620 2030 {lab=TAIL}
C {lab_pin.sym} 620 2030 0 1 {name=l104 sig_type=std_logic lab=TAIL}
N 620 2110 620 2130 {lab=PS}
C {lab_pin.sym} 620 2130 0 1 {name=l105 sig_type=std_logic lab=PS}
N 580 2080 550 2080 {lab=VBPC}
C {lab_pin.sym} 550 2080 0 0 {name=l106 sig_type=std_logic lab=VBPC}
N 620 2080 650 2080 {lab=VDD}
C {lab_pin.sym} 650 2080 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2340 0 0 {name=MP1B
L=4
W=0.6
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
N 20 2310 20 2290 {lab=PS}
C {lab_pin.sym} 20 2290 0 1 {name=l108 sig_type=std_logic lab=PS}
N 20 2370 20 2390 {lab=VBPC}
C {lab_pin.sym} 20 2390 0 1 {name=l109 sig_type=std_logic lab=VBPC}
N -20 2340 -50 2340 {lab=VBPC}
C {lab_pin.sym} -50 2340 0 0 {name=l110 sig_type=std_logic lab=VBPC}
N 20 2340 50 2340 {lab=VDD}
C {lab_pin.sym} 50 2340 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2340 0 0 {name=MS0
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
N 320 2310 320 2290 {lab=VREF}
C {lab_pin.sym} 320 2290 0 1 {name=l112 sig_type=std_logic lab=VREF}
N 320 2370 320 2390 {lab=VSS}
C {lab_pin.sym} 320 2390 0 1 {name=l113 sig_type=std_logic lab=VSS}
N 280 2340 250 2340 {lab=PD}
C {lab_pin.sym} 250 2340 0 0 {name=l114 sig_type=std_logic lab=PD}
N 320 2340 350 2340 {lab=VSS}
C {lab_pin.sym} 350 2340 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2340 0 0 {name=MS1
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
N 620 2310 620 2290 {lab=VDD}
C {lab_pin.sym} 620 2290 0 1 {name=l116 sig_type=std_logic lab=VDD}
N 620 2370 620 2390 {lab=VBP}
C {lab_pin.sym} 620 2390 0 1 {name=l117 sig_type=std_logic lab=VBP}
N 580 2340 550 2340 {lab=PDB}
C {lab_pin.sym} 550 2340 0 0 {name=l118 sig_type=std_logic lab=PDB}
N 620 2340 650 2340 {lab=VDD}
C {lab_pin.sym} 650 2340 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2600 0 0 {name=MS2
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
N 20 2570 20 2550 {lab=IBIAS}
C {lab_pin.sym} 20 2550 0 1 {name=l120 sig_type=std_logic lab=IBIAS}
N 20 2630 20 2650 {lab=VSS}
C {lab_pin.sym} 20 2650 0 1 {name=l121 sig_type=std_logic lab=VSS}
N -20 2600 -50 2600 {lab=PD}
C {lab_pin.sym} -50 2600 0 0 {name=l122 sig_type=std_logic lab=PD}
N 20 2600 50 2600 {lab=VSS}
C {lab_pin.sym} 50 2600 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2600 0 0 {name=MS3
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
N 320 2570 320 2550 {lab=VDD}
C {lab_pin.sym} 320 2550 0 1 {name=l124 sig_type=std_logic lab=VDD}
N 320 2630 320 2650 {lab=VBPC}
C {lab_pin.sym} 320 2650 0 1 {name=l125 sig_type=std_logic lab=VBPC}
N 280 2600 250 2600 {lab=PDB}
C {lab_pin.sym} 250 2600 0 0 {name=l126 sig_type=std_logic lab=PDB}
N 320 2600 350 2600 {lab=VDD}
C {lab_pin.sym} 350 2600 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2600 0 0 {name=MNP
L=1
W=2.5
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
N 620 2570 620 2550 {lab=VPP}
C {lab_pin.sym} 620 2550 0 1 {name=l128 sig_type=std_logic lab=VPP}
N 620 2630 620 2650 {lab=VSS}
C {lab_pin.sym} 620 2650 0 1 {name=l129 sig_type=std_logic lab=VSS}
N 580 2600 550 2600 {lab=VPP}
C {lab_pin.sym} 550 2600 0 0 {name=l130 sig_type=std_logic lab=VPP}
N 620 2600 650 2600 {lab=VSS}
C {lab_pin.sym} 650 2600 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2860 0 0 {name=MS4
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
N 20 2830 20 2810 {lab=VPP}
C {lab_pin.sym} 20 2810 0 1 {name=l132 sig_type=std_logic lab=VPP}
N 20 2890 20 2910 {lab=VSS}
C {lab_pin.sym} 20 2910 0 1 {name=l133 sig_type=std_logic lab=VSS}
N -20 2860 -50 2860 {lab=PD}
C {lab_pin.sym} -50 2860 0 0 {name=l134 sig_type=std_logic lab=PD}
N 20 2860 50 2860 {lab=VSS}
C {lab_pin.sym} 50 2860 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2860 0 0 {name=MPPA
L=2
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
N 320 2830 320 2810 {lab=VDD}
C {lab_pin.sym} 320 2810 0 1 {name=l136 sig_type=std_logic lab=VDD}
N 320 2890 320 2910 {lab=mpp_1}
C {lab_pin.sym} 320 2910 0 1 {name=l137 sig_type=std_logic lab=mpp_1}
N 280 2860 250 2860 {lab=VBP}
C {lab_pin.sym} 250 2860 0 0 {name=l138 sig_type=std_logic lab=VBP}
N 320 2860 350 2860 {lab=VDD}
C {lab_pin.sym} 350 2860 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2860 0 0 {name=MPPB
L=2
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
N 620 2830 620 2810 {lab=mpp_1}
C {lab_pin.sym} 620 2810 0 1 {name=l140 sig_type=std_logic lab=mpp_1}
N 620 2890 620 2910 {lab=mpp_2}
C {lab_pin.sym} 620 2910 0 1 {name=l141 sig_type=std_logic lab=mpp_2}
N 580 2860 550 2860 {lab=VBP}
C {lab_pin.sym} 550 2860 0 0 {name=l142 sig_type=std_logic lab=VBP}
N 620 2860 650 2860 {lab=VDD}
C {lab_pin.sym} 650 2860 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3120 0 0 {name=MPPC
L=2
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
N 20 3090 20 3070 {lab=mpp_2}
C {lab_pin.sym} 20 3070 0 1 {name=l144 sig_type=std_logic lab=mpp_2}
N 20 3150 20 3170 {lab=mpp_3}
C {lab_pin.sym} 20 3170 0 1 {name=l145 sig_type=std_logic lab=mpp_3}
N -20 3120 -50 3120 {lab=VBP}
C {lab_pin.sym} -50 3120 0 0 {name=l146 sig_type=std_logic lab=VBP}
N 20 3120 50 3120 {lab=VDD}
C {lab_pin.sym} 50 3120 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 3120 0 0 {name=MPPD
L=2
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
N 320 3090 320 3070 {lab=mpp_3}
C {lab_pin.sym} 320 3070 0 1 {name=l148 sig_type=std_logic lab=mpp_3}
N 320 3150 320 3170 {lab=VPP}
C {lab_pin.sym} 320 3170 0 1 {name=l149 sig_type=std_logic lab=VPP}
N 280 3120 250 3120 {lab=VBP}
C {lab_pin.sym} 250 3120 0 0 {name=l150 sig_type=std_logic lab=VBP}
N 320 3120 350 3120 {lab=VDD}
C {lab_pin.sym} 350 3120 0 1 {name=l151 sig_type=std_logic lab=VDD}
