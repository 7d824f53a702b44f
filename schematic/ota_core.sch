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
C {opin.sym} -400 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 240 0 0 {name=p7 lab=TAIL}
C {ipin.sym} -400 280 0 0 {name=p8 lab=VBPC}
C {ipin.sym} -400 320 0 0 {name=p9 lab=VBNC}
C {ipin.sym} -400 360 0 0 {name=p10 lab=VCTRL}
C {ipin.sym} -400 400 0 0 {name=p11 lab=PD}
C {ipin.sym} -400 440 0 0 {name=p12 lab=BOOST}
C {ipin.sym} -400 480 0 0 {name=p13 lab=BOOSTB}
C {ipin.sym} -400 520 0 0 {name=p14 lab=VPP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
L=0.5
W=20
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 -30 20 -50 {lab=TAIL}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=TAIL}
N 20 30 20 50 {lab=D1}
C {lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=D1}
N -20 0 -50 0 {lab=INP}
C {lab_pin.sym} -50 0 0 0 {name=l3 sig_type=std_logic lab=INP}
N 20 0 50 0 {lab=VDD}
C {lab_pin.sym} 50 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=M2
L=0.5
W=20
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 320 -30 320 -50 {lab=TAIL}
C {lab_pin.sym} 320 -50 0 1 {name=l5 sig_type=std_logic lab=TAIL}
N 320 30 320 50 {lab=D2}
C {lab_pin.sym} 320 50 0 1 {name=l6 sig_type=std_logic lab=D2}
N 280 0 250 0 {lab=INN}
C {lab_pin.sym} 250 0 0 0 {name=l7 sig_type=std_logic lab=INN}
N 320 0 350 0 {lab=VDD}
C {lab_pin.sym} 350 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M3
L=1
W=10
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
N 620 -30 620 -50 {lab=D1}
C {lab_pin.sym} 620 -50 0 1 {name=l9 sig_type=std_logic lab=D1}
N 620 30 620 50 {lab=OUTN}
C {lab_pin.sym} 620 50 0 1 {name=l10 sig_type=std_logic lab=OUTN}
N 580 0 550 0 {lab=VBPC}
C {lab_pin.sym} 550 0 0 0 {name=l11 sig_type=std_logic lab=VBPC}
N 620 0 650 0 {lab=VDD}
C {lab_pin.sym} 650 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=M4
L=1
W=10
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
N 20 230 20 210 {lab=D2}
C {lab_pin.sym} 20 210 0 1 {name=l13 sig_type=std_logic lab=D2}
N 20 290 20 310 {lab=OUTP}
C {lab_pin.sym} 20 310 0 1 {name=l14 sig_type=std_logic lab=OUTP}
N -20 260 -50 260 {lab=VBPC}
C {lab_pin.sym} -50 260 0 0 {name=l15 sig_type=std_logic lab=VBPC}
N 20 260 50 260 {lab=VDD}
C {lab_pin.sym} 50 260 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 260 0 0 {name=M5
L=1
W=5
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
N 320 230 320 210 {lab=OUTN}
C {lab_pin.sym} 320 210 0 1 {name=l17 sig_type=std_logic lab=OUTN}
N 320 290 320 310 {lab=S5}
C {lab_pin.sym} 320 310 0 1 {name=l18 sig_type=std_logic lab=S5}
N 280 260 250 260 {lab=VBNC}
C {lab_pin.sym} 250 260 0 0 {name=l19 sig_type=std_logic lab=VBNC}
N 320 260 350 260 {lab=VSS}
C {lab_pin.sym} 350 260 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 260 0 0 {name=M6
L=1
W=5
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
N 620 230 620 210 {lab=OUTP}
C {lab_pin.sym} 620 210 0 1 {name=l21 sig_type=std_logic lab=OUTP}
N 620 290 620 310 {lab=S6}
C {lab_pin.sym} 620 310 0 1 {name=l22 sig_type=std_logic lab=S6}
N 580 260 550 260 {lab=VBNC}
C {lab_pin.sym} 550 260 0 0 {name=l23 sig_type=std_logic lab=VBNC}
N 620 260 650 260 {lab=VSS}
C {lab_pin.sym} 650 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 520 0 0 {name=M7
L=2
W=1
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 490 20 470 {lab=S5}
C {lab_pin.sym} 20 470 0 1 {name=l25 sig_type=std_logic lab=S5}
N 20 550 20 570 {lab=VSS}
C {lab_pin.sym} 20 570 0 1 {name=l26 sig_type=std_logic lab=VSS}
N -20 520 -50 520 {lab=VCTRL}
C {lab_pin.sym} -50 520 0 0 {name=l27 sig_type=std_logic lab=VCTRL}
N 20 520 50 520 {lab=VSS}
C {lab_pin.sym} 50 520 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 520 0 0 {name=M8
L=2
W=1
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 320 490 320 470 {lab=S6}
C {lab_pin.sym} 320 470 0 1 {name=l29 sig_type=std_logic lab=S6}
N 320 550 320 570 {lab=VSS}
C {lab_pin.sym} 320 570 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 280 520 250 520 {lab=VCTRL}
C {lab_pin.sym} 250 520 0 0 {name=l31 sig_type=std_logic lab=VCTRL}
N 320 520 350 520 {lab=VSS}
C {lab_pin.sym} 350 520 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 520 0 0 {name=M13
L=1
W=20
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
N 620 490 620 470 {lab=S5}
C {lab_pin.sym} 620 470 0 1 {name=l33 sig_type=std_logic lab=S5}
N 620 550 620 570 {lab=VSS}
C {lab_pin.sym} 620 570 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 580 520 550 520 {lab=G13}
C {lab_pin.sym} 550 520 0 0 {name=l35 sig_type=std_logic lab=G13}
N 620 520 650 520 {lab=VSS}
C {lab_pin.sym} 650 520 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 780 0 0 {name=M14
L=1
W=20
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
N 20 750 20 730 {lab=S6}
C {lab_pin.sym} 20 730 0 1 {name=l37 sig_type=std_logic lab=S6}
N 20 810 20 830 {lab=VSS}
C {lab_pin.sym} 20 830 0 1 {name=l38 sig_type=std_logic lab=VSS}
N -20 780 -50 780 {lab=G14}
C {lab_pin.sym} -50 780 0 0 {name=l39 sig_type=std_logic lab=G14}
N 20 780 50 780 {lab=VSS}
C {lab_pin.sym} 50 780 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 780 0 0 {name=C13 model=cap_mim_m3_1 W=12.5 L=12.5 MF=4 spiceprefix=X}
N 300 750 300 730 {lab=X13}
C {lab_pin.sym} 300 730 0 1 {name=l41 sig_type=std_logic lab=X13}
N 300 810 300 830 {lab=INP}
C {lab_pin.sym} 300 830 0 1 {name=l42 sig_type=std_logic lab=INP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 780 0 0 {name=C14 model=cap_mim_m3_1 W=12.5 L=12.5 MF=4 spiceprefix=X}
N 600 750 600 730 {lab=X14}
C {lab_pin.sym} 600 730 0 1 {name=l43 sig_type=std_logic lab=X14}
N 600 810 600 830 {lab=INN}
C {lab_pin.sym} 600 830 0 1 {name=l44 sig_type=std_logic lab=INN}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1040 0 0 {name=R13 L=162.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 0 1010 0 990 {lab=X13}
C {lab_pin.sym} 0 990 0 1 {name=l45 sig_type=std_logic lab=X13}
N 0 1070 0 1090 {lab=VPP}
C {lab_pin.sym} 0 1090 0 1 {name=l46 sig_type=std_logic lab=VPP}
N -20 1040 -50 1040 {lab=VSS}
C {lab_pin.sym} -50 1040 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 1040 0 0 {name=R14 L=162.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 300 1010 300 990 {lab=X14}
C {lab_pin.sym} 300 990 0 1 {name=l48 sig_type=std_logic lab=X14}
N 300 1070 300 1090 {lab=VPP}
C {lab_pin.sym} 300 1090 0 1 {name=l49 sig_type=std_logic lab=VPP}
N 280 1040 250 1040 {lab=VSS}
C {lab_pin.sym} 250 1040 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1040 0 0 {name=MSB1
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 620 1010 620 990 {lab=G13}
C {lab_pin.sym} 620 990 0 1 {name=l51 sig_type=std_logic lab=G13}
N 620 1070 620 1090 {lab=X13}
C {lab_pin.sym} 620 1090 0 1 {name=l52 sig_type=std_logic lab=X13}
N 580 1040 550 1040 {lab=BOOST}
C {lab_pin.sym} 550 1040 0 0 {name=l53 sig_type=std_logic lab=BOOST}
N 620 1040 650 1040 {lab=VSS}
C {lab_pin.sym} 650 1040 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1300 0 0 {name=MSB2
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 1270 20 1250 {lab=G14}
C {lab_pin.sym} 20 1250 0 1 {name=l55 sig_type=std_logic lab=G14}
N 20 1330 20 1350 {lab=X14}
C {lab_pin.sym} 20 1350 0 1 {name=l56 sig_type=std_logic lab=X14}
N -20 1300 -50 1300 {lab=BOOST}
C {lab_pin.sym} -50 1300 0 0 {name=l57 sig_type=std_logic lab=BOOST}
N 20 1300 50 1300 {lab=VSS}
C {lab_pin.sym} 50 1300 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1300 0 0 {name=MSB3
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 320 1270 320 1250 {lab=G13}
C {lab_pin.sym} 320 1250 0 1 {name=l59 sig_type=std_logic lab=G13}
N 320 1330 320 1350 {lab=VPP}
C {lab_pin.sym} 320 1350 0 1 {name=l60 sig_type=std_logic lab=VPP}
N 280 1300 250 1300 {lab=BOOSTB}
C {lab_pin.sym} 250 1300 0 0 {name=l61 sig_type=std_logic lab=BOOSTB}
N 320 1300 350 1300 {lab=VSS}
C {lab_pin.sym} 350 1300 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1300 0 0 {name=MSB4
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 620 1270 620 1250 {lab=G14}
C {lab_pin.sym} 620 1250 0 1 {name=l63 sig_type=std_logic lab=G14}
N 620 1330 620 1350 {lab=VPP}
C {lab_pin.sym} 620 1350 0 1 {name=l64 sig_type=std_logic lab=VPP}
N 580 1300 550 1300 {lab=BOOSTB}
C {lab_pin.sym} 550 1300 0 0 {name=l65 sig_type=std_logic lab=BOOSTB}
N 620 1300 650 1300 {lab=VSS}
C {lab_pin.sym} 650 1300 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1560 0 0 {name=M11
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
N 20 1530 20 1510 {lab=S5}
C {lab_pin.sym} 20 1510 0 1 {name=l67 sig_type=std_logic lab=S5}
N 20 1590 20 1610 {lab=VSS}
C {lab_pin.sym} 20 1610 0 1 {name=l68 sig_type=std_logic lab=VSS}
N -20 1560 -50 1560 {lab=PD}
C {lab_pin.sym} -50 1560 0 0 {name=l69 sig_type=std_logic lab=PD}
N 20 1560 50 1560 {lab=VSS}
C {lab_pin.sym} 50 1560 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1560 0 0 {name=M12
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
N 320 1530 320 1510 {lab=S6}
C {lab_pin.sym} 320 1510 0 1 {name=l71 sig_type=std_logic lab=S6}
N 320 1590 320 1610 {lab=VSS}
C {lab_pin.sym} 320 1610 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 280 1560 250 1560 {lab=PD}
C {lab_pin.sym} 250 1560 0 0 {name=l73 sig_type=std_logic lab=PD}
N 320 1560 350 1560 {lab=VSS}
C {lab_pin.sym} 350 1560 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1560 0 0 {name=MSB5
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
N 620 1530 620 1510 {lab=X13}
C {lab_pin.sym} 620 1510 0 1 {name=l75 sig_type=std_logic lab=X13}
N 620 1590 620 1610 {lab=VSS}
C {lab_pin.sym} 620 1610 0 1 {name=l76 sig_type=std_logic lab=VSS}
N 580 1560 550 1560 {lab=PD}
C {lab_pin.sym} 550 1560 0 0 {name=l77 sig_type=std_logic lab=PD}
N 620 1560 650 1560 {lab=VSS}
C {lab_pin.sym} 650 1560 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1820 0 0 {name=MSB6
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
N 20 1790 20 1770 {lab=X14}
C {lab_pin.sym} 20 1770 0 1 {name=l79 sig_type=std_logic lab=X14}
N 20 1850 20 1870 {lab=VSS}
C {lab_pin.sym} 20 1870 0 1 {name=l80 sig_type=std_logic lab=VSS}
N -20 1820 -50 1820 {lab=PD}
C {lab_pin.sym} -50 1820 0 0 {name=l81 sig_type=std_logic lab=PD}
N 20 1820 50 1820 {lab=VSS}
C {lab_pin.sym} 50 1820 0 1 {name=l82 sig_type=std_logic lab=VSS}
