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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=M3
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
N 20 230 20 210 {lab=D1}
C {lab_pin.sym} 20 210 0 1 {name=l9 sig_type=std_logic lab=D1}
N 20 290 20 310 {lab=OUTN}
C {lab_pin.sym} 20 310 0 1 {name=l10 sig_type=std_logic lab=OUTN}
N -20 260 -50 260 {lab=VBPC}
C {lab_pin.sym} -50 260 0 0 {name=l11 sig_type=std_logic lab=VBPC}
N 20 260 50 260 {lab=VDD}
C {lab_pin.sym} 50 260 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 260 0 0 {name=M4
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
N 320 230 320 210 {lab=D2}
C {lab_pin.sym} 320 210 0 1 {name=l13 sig_type=std_logic lab=D2}
N 320 290 320 310 {lab=OUTP}
C {lab_pin.sym} 320 310 0 1 {name=l14 sig_type=std_logic lab=OUTP}
N 280 260 250 260 {lab=VBPC}
C {lab_pin.sym} 250 260 0 0 {name=l15 sig_type=std_logic lab=VBPC}
N 320 260 350 260 {lab=VDD}
C {lab_pin.sym} 350 260 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 520 0 0 {name=M5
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
N 20 490 20 470 {lab=OUTN}
C {lab_pin.sym} 20 470 0 1 {name=l17 sig_type=std_logic lab=OUTN}
N 20 550 20 570 {lab=S5}
C {lab_pin.sym} 20 570 0 1 {name=l18 sig_type=std_logic lab=S5}
N -20 520 -50 520 {lab=VBNC}
C {lab_pin.sym} -50 520 0 0 {name=l19 sig_type=std_logic lab=VBNC}
N 20 520 50 520 {lab=VSS}
C {lab_pin.sym} 50 520 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 520 0 0 {name=M6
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
N 320 490 320 470 {lab=OUTP}
C {lab_pin.sym} 320 470 0 1 {name=l21 sig_type=std_logic lab=OUTP}
N 320 550 320 570 {lab=S6}
C {lab_pin.sym} 320 570 0 1 {name=l22 sig_type=std_logic lab=S6}
N 280 520 250 520 {lab=VBNC}
C {lab_pin.sym} 250 520 0 0 {name=l23 sig_type=std_logic lab=VBNC}
N 320 520 350 520 {lab=VSS}
C {lab_pin.sym} 350 520 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 780 0 0 {name=M7
L=4
W=1
nf=1
mult=23
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 750 20 730 {lab=S5}
C {lab_pin.sym} 20 730 0 1 {name=l25 sig_type=std_logic lab=S5}
N 20 810 20 830 {lab=VSS}
C {lab_pin.sym} 20 830 0 1 {name=l26 sig_type=std_logic lab=VSS}
N -20 780 -50 780 {lab=VCTRL}
C {lab_pin.sym} -50 780 0 0 {name=l27 sig_type=std_logic lab=VCTRL}
N 20 780 50 780 {lab=VSS}
C {lab_pin.sym} 50 780 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 780 0 0 {name=M8
L=4
W=1
nf=1
mult=23
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 320 750 320 730 {lab=S6}
C {lab_pin.sym} 320 730 0 1 {name=l29 sig_type=std_logic lab=S6}
N 320 810 320 830 {lab=VSS}
C {lab_pin.sym} 320 830 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 280 780 250 780 {lab=VCTRL}
C {lab_pin.sym} 250 780 0 0 {name=l31 sig_type=std_logic lab=VCTRL}
N 320 780 350 780 {lab=VSS}
C {lab_pin.sym} 350 780 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 400 0 0 {name=p11 lab=PD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1040 0 0 {name=M11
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
N 20 1010 20 990 {lab=S5}
C {lab_pin.sym} 20 990 0 1 {name=l33 sig_type=std_logic lab=S5}
N 20 1070 20 1090 {lab=VSS}
C {lab_pin.sym} 20 1090 0 1 {name=l34 sig_type=std_logic lab=VSS}
N -20 1040 -50 1040 {lab=PD}
C {lab_pin.sym} -50 1040 0 0 {name=l35 sig_type=std_logic lab=PD}
N 20 1040 50 1040 {lab=VSS}
C {lab_pin.sym} 50 1040 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1040 0 0 {name=M12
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
N 320 1010 320 990 {lab=S6}
C {lab_pin.sym} 320 990 0 1 {name=l37 sig_type=std_logic lab=S6}
N 320 1070 320 1090 {lab=VSS}
C {lab_pin.sym} 320 1090 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 280 1040 250 1040 {lab=PD}
C {lab_pin.sym} 250 1040 0 0 {name=l39 sig_type=std_logic lab=PD}
N 320 1040 350 1040 {lab=VSS}
C {lab_pin.sym} 350 1040 0 1 {name=l40 sig_type=std_logic lab=VSS}
