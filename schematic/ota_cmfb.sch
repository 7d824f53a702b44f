v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VREF}
C {opin.sym} -400 240 0 0 {name=p7 lab=VCTRL}
C {ipin.sym} -400 280 0 0 {name=p8 lab=PHI1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=PHI2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=PD}
C {ipin.sym} -400 400 0 0 {name=p11 lab=PDB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNA1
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
N 20 -30 20 -50 {lab=P1B}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=P1B}
N 20 30 20 50 {lab=NA}
C {lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=NA}
N -20 0 -50 0 {lab=PDB}
C {lab_pin.sym} -50 0 0 0 {name=l3 sig_type=std_logic lab=PDB}
N 20 0 50 0 {lab=VSS}
C {lab_pin.sym} 50 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MNA2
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
N 320 -30 320 -50 {lab=NA}
C {lab_pin.sym} 320 -50 0 1 {name=l5 sig_type=std_logic lab=NA}
N 320 30 320 50 {lab=VSS}
C {lab_pin.sym} 320 50 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 280 0 250 0 {lab=PHI1}
C {lab_pin.sym} 250 0 0 0 {name=l7 sig_type=std_logic lab=PHI1}
N 320 0 350 0 {lab=VSS}
C {lab_pin.sym} 350 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MPA1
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
N 620 -30 620 -50 {lab=VDD}
C {lab_pin.sym} 620 -50 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 620 30 620 50 {lab=P1B}
C {lab_pin.sym} 620 50 0 1 {name=l10 sig_type=std_logic lab=P1B}
N 580 0 550 0 {lab=PHI1}
C {lab_pin.sym} 550 0 0 0 {name=l11 sig_type=std_logic lab=PHI1}
N 620 0 650 0 {lab=VDD}
C {lab_pin.sym} 650 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=MPA2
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
N 920 -30 920 -50 {lab=VDD}
C {lab_pin.sym} 920 -50 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 920 30 920 50 {lab=P1B}
C {lab_pin.sym} 920 50 0 1 {name=l14 sig_type=std_logic lab=P1B}
N 880 0 850 0 {lab=PDB}
C {lab_pin.sym} 850 0 0 0 {name=l15 sig_type=std_logic lab=PDB}
N 920 0 950 0 {lab=VDD}
C {lab_pin.sym} 950 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MNI1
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
N 1220 -30 1220 -50 {lab=P1}
C {lab_pin.sym} 1220 -50 0 1 {name=l17 sig_type=std_logic lab=P1}
N 1220 30 1220 50 {lab=VSS}
C {lab_pin.sym} 1220 50 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 1180 0 1150 0 {lab=P1B}
C {lab_pin.sym} 1150 0 0 0 {name=l19 sig_type=std_logic lab=P1B}
N 1220 0 1250 0 {lab=VSS}
C {lab_pin.sym} 1250 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=MPI1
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
N 1520 -30 1520 -50 {lab=VDD}
C {lab_pin.sym} 1520 -50 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 1520 30 1520 50 {lab=P1}
C {lab_pin.sym} 1520 50 0 1 {name=l22 sig_type=std_logic lab=P1}
N 1480 0 1450 0 {lab=P1B}
C {lab_pin.sym} 1450 0 0 0 {name=l23 sig_type=std_logic lab=P1B}
N 1520 0 1550 0 {lab=VDD}
C {lab_pin.sym} 1550 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 260 0 0 {name=MNB1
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
N 20 230 20 210 {lab=P2B}
C {lab_pin.sym} 20 210 0 1 {name=l25 sig_type=std_logic lab=P2B}
N 20 290 20 310 {lab=NB}
C {lab_pin.sym} 20 310 0 1 {name=l26 sig_type=std_logic lab=NB}
N -20 260 -50 260 {lab=PDB}
C {lab_pin.sym} -50 260 0 0 {name=l27 sig_type=std_logic lab=PDB}
N 20 260 50 260 {lab=VSS}
C {lab_pin.sym} 50 260 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 260 0 0 {name=MNB2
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
N 320 230 320 210 {lab=NB}
C {lab_pin.sym} 320 210 0 1 {name=l29 sig_type=std_logic lab=NB}
N 320 290 320 310 {lab=VSS}
C {lab_pin.sym} 320 310 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 280 260 250 260 {lab=PHI2}
C {lab_pin.sym} 250 260 0 0 {name=l31 sig_type=std_logic lab=PHI2}
N 320 260 350 260 {lab=VSS}
C {lab_pin.sym} 350 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 260 0 0 {name=MPB1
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
N 620 230 620 210 {lab=VDD}
C {lab_pin.sym} 620 210 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 620 290 620 310 {lab=P2B}
C {lab_pin.sym} 620 310 0 1 {name=l34 sig_type=std_logic lab=P2B}
N 580 260 550 260 {lab=PHI2}
C {lab_pin.sym} 550 260 0 0 {name=l35 sig_type=std_logic lab=PHI2}
N 620 260 650 260 {lab=VDD}
C {lab_pin.sym} 650 260 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 260 0 0 {name=MPB2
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
N 920 230 920 210 {lab=VDD}
C {lab_pin.sym} 920 210 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 920 290 920 310 {lab=P2B}
C {lab_pin.sym} 920 310 0 1 {name=l38 sig_type=std_logic lab=P2B}
N 880 260 850 260 {lab=PDB}
C {lab_pin.sym} 850 260 0 0 {name=l39 sig_type=std_logic lab=PDB}
N 920 260 950 260 {lab=VDD}
C {lab_pin.sym} 950 260 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 260 0 0 {name=MNI2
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
N 1220 230 1220 210 {lab=P2}
C {lab_pin.sym} 1220 210 0 1 {name=l41 sig_type=std_logic lab=P2}
N 1220 290 1220 310 {lab=VSS}
C {lab_pin.sym} 1220 310 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 1180 260 1150 260 {lab=P2B}
C {lab_pin.sym} 1150 260 0 0 {name=l43 sig_type=std_logic lab=P2B}
N 1220 260 1250 260 {lab=VSS}
C {lab_pin.sym} 1250 260 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 260 0 0 {name=MPI2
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
N 1520 230 1520 210 {lab=VDD}
C {lab_pin.sym} 1520 210 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 1520 290 1520 310 {lab=P2}
C {lab_pin.sym} 1520 310 0 1 {name=l46 sig_type=std_logic lab=P2}
N 1480 260 1450 260 {lab=P2B}
C {lab_pin.sym} 1450 260 0 0 {name=l47 sig_type=std_logic lab=P2B}
N 1520 260 1550 260 {lab=VDD}
C {lab_pin.sym} 1550 260 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=CA1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 0 490 0 470 {lab=TA1}
C {lab_pin.sym} 0 470 0 1 {name=l49 sig_type=std_logic lab=TA1}
N 0 550 0 570 {lab=BA1}
C {lab_pin.sym} 0 570 0 1 {name=l50 sig_type=std_logic lab=BA1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 520 0 0 {name=CA2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 300 490 300 470 {lab=TA2}
C {lab_pin.sym} 300 470 0 1 {name=l51 sig_type=std_logic lab=TA2}
N 300 550 300 570 {lab=BA2}
C {lab_pin.sym} 300 570 0 1 {name=l52 sig_type=std_logic lab=BA2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 520 0 0 {name=CB1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 600 490 600 470 {lab=TB1}
C {lab_pin.sym} 600 470 0 1 {name=l53 sig_type=std_logic lab=TB1}
N 600 550 600 570 {lab=BB1}
C {lab_pin.sym} 600 570 0 1 {name=l54 sig_type=std_logic lab=BB1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 520 0 0 {name=CB2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 900 490 900 470 {lab=TB2}
C {lab_pin.sym} 900 470 0 1 {name=l55 sig_type=std_logic lab=TB2}
N 900 550 900 570 {lab=BB2}
C {lab_pin.sym} 900 570 0 1 {name=l56 sig_type=std_logic lab=BB2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 520 0 0 {name=MBA1C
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
N 1220 490 1220 470 {lab=BA1}
C {lab_pin.sym} 1220 470 0 1 {name=l57 sig_type=std_logic lab=BA1}
N 1220 550 1220 570 {lab=VCTRL}
C {lab_pin.sym} 1220 570 0 1 {name=l58 sig_type=std_logic lab=VCTRL}
N 1180 520 1150 520 {lab=P1}
C {lab_pin.sym} 1150 520 0 0 {name=l59 sig_type=std_logic lab=P1}
N 1220 520 1250 520 {lab=VSS}
C {lab_pin.sym} 1250 520 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 520 0 0 {name=MBA2C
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
N 1520 490 1520 470 {lab=BA2}
C {lab_pin.sym} 1520 470 0 1 {name=l61 sig_type=std_logic lab=BA2}
N 1520 550 1520 570 {lab=VCTRL}
C {lab_pin.sym} 1520 570 0 1 {name=l62 sig_type=std_logic lab=VCTRL}
N 1480 520 1450 520 {lab=P1}
C {lab_pin.sym} 1450 520 0 0 {name=l63 sig_type=std_logic lab=P1}
N 1520 520 1550 520 {lab=VSS}
C {lab_pin.sym} 1550 520 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 780 0 0 {name=MBA1R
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
N 20 750 20 730 {lab=BA1}
C {lab_pin.sym} 20 730 0 1 {name=l65 sig_type=std_logic lab=BA1}
N 20 810 20 830 {lab=VREF}
C {lab_pin.sym} 20 830 0 1 {name=l66 sig_type=std_logic lab=VREF}
N -20 780 -50 780 {lab=P2}
C {lab_pin.sym} -50 780 0 0 {name=l67 sig_type=std_logic lab=P2}
N 20 780 50 780 {lab=VSS}
C {lab_pin.sym} 50 780 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 780 0 0 {name=MBA2R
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
N 320 750 320 730 {lab=BA2}
C {lab_pin.sym} 320 730 0 1 {name=l69 sig_type=std_logic lab=BA2}
N 320 810 320 830 {lab=VREF}
C {lab_pin.sym} 320 830 0 1 {name=l70 sig_type=std_logic lab=VREF}
N 280 780 250 780 {lab=P2}
C {lab_pin.sym} 250 780 0 0 {name=l71 sig_type=std_logic lab=P2}
N 320 780 350 780 {lab=VSS}
C {lab_pin.sym} 350 780 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 780 0 0 {name=MBB1C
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
N 620 750 620 730 {lab=BB1}
C {lab_pin.sym} 620 730 0 1 {name=l73 sig_type=std_logic lab=BB1}
N 620 810 620 830 {lab=VCTRL}
C {lab_pin.sym} 620 830 0 1 {name=l74 sig_type=std_logic lab=VCTRL}
N 580 780 550 780 {lab=P2}
C {lab_pin.sym} 550 780 0 0 {name=l75 sig_type=std_logic lab=P2}
N 620 780 650 780 {lab=VSS}
C {lab_pin.sym} 650 780 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 780 0 0 {name=MBB2C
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
N 920 750 920 730 {lab=BB2}
C {lab_pin.sym} 920 730 0 1 {name=l77 sig_type=std_logic lab=BB2}
N 920 810 920 830 {lab=VCTRL}
C {lab_pin.sym} 920 830 0 1 {name=l78 sig_type=std_logic lab=VCTRL}
N 880 780 850 780 {lab=P2}
C {lab_pin.sym} 850 780 0 0 {name=l79 sig_type=std_logic lab=P2}
N 920 780 950 780 {lab=VSS}
C {lab_pin.sym} 950 780 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 780 0 0 {name=MBB1R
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
N 1220 750 1220 730 {lab=BB1}
C {lab_pin.sym} 1220 730 0 1 {name=l81 sig_type=std_logic lab=BB1}
N 1220 810 1220 830 {lab=VREF}
C {lab_pin.sym} 1220 830 0 1 {name=l82 sig_type=std_logic lab=VREF}
N 1180 780 1150 780 {lab=P1}
C {lab_pin.sym} 1150 780 0 0 {name=l83 sig_type=std_logic lab=P1}
N 1220 780 1250 780 {lab=VSS}
C {lab_pin.sym} 1250 780 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 780 0 0 {name=MBB2R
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
N 1520 750 1520 730 {lab=BB2}
C {lab_pin.sym} 1520 730 0 1 {name=l85 sig_type=std_logic lab=BB2}
N 1520 810 1520 830 {lab=VREF}
C {lab_pin.sym} 1520 830 0 1 {name=l86 sig_type=std_logic lab=VREF}
N 1480 780 1450 780 {lab=P1}
C {lab_pin.sym} 1450 780 0 0 {name=l87 sig_type=std_logic lab=P1}
N 1520 780 1550 780 {lab=VSS}
C {lab_pin.sym} 1550 780 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1040 0 0 {name=MBA1D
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
N 20 1010 20 990 {lab=BA1}
C {lab_pin.sym} 20 990 0 1 {name=l89 sig_type=std_logic lab=BA1}
N 20 1070 20 1090 {lab=VCM}
C {lab_pin.sym} 20 1090 0 1 {name=l90 sig_type=std_logic lab=VCM}
N -20 1040 -50 1040 {lab=PD}
C {lab_pin.sym} -50 1040 0 0 {name=l91 sig_type=std_logic lab=PD}
N 20 1040 50 1040 {lab=VSS}
C {lab_pin.sym} 50 1040 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1040 0 0 {name=MBA2D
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
N 320 1010 320 990 {lab=BA2}
C {lab_pin.sym} 320 990 0 1 {name=l93 sig_type=std_logic lab=BA2}
N 320 1070 320 1090 {lab=VCM}
C {lab_pin.sym} 320 1090 0 1 {name=l94 sig_type=std_logic lab=VCM}
N 280 1040 250 1040 {lab=PD}
C {lab_pin.sym} 250 1040 0 0 {name=l95 sig_type=std_logic lab=PD}
N 320 1040 350 1040 {lab=VSS}
C {lab_pin.sym} 350 1040 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1040 0 0 {name=MBB1D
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
N 620 1010 620 990 {lab=BB1}
C {lab_pin.sym} 620 990 0 1 {name=l97 sig_type=std_logic lab=BB1}
N 620 1070 620 1090 {lab=VCM}
C {lab_pin.sym} 620 1090 0 1 {name=l98 sig_type=std_logic lab=VCM}
N 580 1040 550 1040 {lab=PD}
C {lab_pin.sym} 550 1040 0 0 {name=l99 sig_type=std_logic lab=PD}
N 620 1040 650 1040 {lab=VSS}
C {lab_pin.sym} 650 1040 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1040 0 0 {name=MBB2D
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
N 920 1010 920 990 {lab=BB2}
C {lab_pin.sym} 920 990 0 1 {name=l101 sig_type=std_logic lab=BB2}
N 920 1070 920 1090 {lab=VCM}
C {lab_pin.sym} 920 1090 0 1 {name=l102 sig_type=std_logic lab=VCM}
N 880 1040 850 1040 {lab=PD}
C {lab_pin.sym} 850 1040 0 0 {name=l103 sig_type=std_logic lab=PD}
N 920 1040 950 1040 {lab=VSS}
C {lab_pin.sym} 950 1040 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {ota_switch.sym} 150 1500 0 0 {name=XTA1O}
N 50 1450 20 1450 {lab=TA1}
C {lab_pin.sym} 20 1450 0 0 {name=l105 sig_type=std_logic lab=TA1}
N 50 1470 20 1470 {lab=OUTP}
C {lab_pin.sym} 20 1470 0 0 {name=l106 sig_type=std_logic lab=OUTP}
N 50 1490 20 1490 {lab=P1}
C {lab_pin.sym} 20 1490 0 0 {name=l107 sig_type=std_logic lab=P1}
N 50 1510 20 1510 {lab=P1B}
C {lab_pin.sym} 20 1510 0 0 {name=l108 sig_type=std_logic lab=P1B}
N 50 1530 20 1530 {lab=VDD}
C {lab_pin.sym} 20 1530 0 0 {name=l109 sig_type=std_logic lab=VDD}
N 50 1550 20 1550 {lab=VSS}
C {lab_pin.sym} 20 1550 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {ota_switch.sym} 600 1500 0 0 {name=XTA2O}
N 500 1450 470 1450 {lab=TA2}
C {lab_pin.sym} 470 1450 0 0 {name=l111 sig_type=std_logic lab=TA2}
N 500 1470 470 1470 {lab=OUTN}
C {lab_pin.sym} 470 1470 0 0 {name=l112 sig_type=std_logic lab=OUTN}
N 500 1490 470 1490 {lab=P1}
C {lab_pin.sym} 470 1490 0 0 {name=l113 sig_type=std_logic lab=P1}
N 500 1510 470 1510 {lab=P1B}
C {lab_pin.sym} 470 1510 0 0 {name=l114 sig_type=std_logic lab=P1B}
N 500 1530 470 1530 {lab=VDD}
C {lab_pin.sym} 470 1530 0 0 {name=l115 sig_type=std_logic lab=VDD}
N 500 1550 470 1550 {lab=VSS}
C {lab_pin.sym} 470 1550 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {ota_switch.sym} 1050 1500 0 0 {name=XTA1C}
N 950 1450 920 1450 {lab=TA1}
C {lab_pin.sym} 920 1450 0 0 {name=l117 sig_type=std_logic lab=TA1}
N 950 1470 920 1470 {lab=VCM}
C {lab_pin.sym} 920 1470 0 0 {name=l118 sig_type=std_logic lab=VCM}
N 950 1490 920 1490 {lab=P2}
C {lab_pin.sym} 920 1490 0 0 {name=l119 sig_type=std_logic lab=P2}
N 950 1510 920 1510 {lab=P2B}
C {lab_pin.sym} 920 1510 0 0 {name=l120 sig_type=std_logic lab=P2B}
N 950 1530 920 1530 {lab=VDD}
C {lab_pin.sym} 920 1530 0 0 {name=l121 sig_type=std_logic lab=VDD}
N 950 1550 920 1550 {lab=VSS}
C {lab_pin.sym} 920 1550 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {ota_switch.sym} 1500 1500 0 0 {name=XTA2C}
N 1400 1450 1370 1450 {lab=TA2}
C {lab_pin.sym} 1370 1450 0 0 {name=l123 sig_type=std_logic lab=TA2}
N 1400 1470 1370 1470 {lab=VCM}
C {lab_pin.sym} 1370 1470 0 0 {name=l124 sig_type=std_logic lab=VCM}
N 1400 1490 1370 1490 {lab=P2}
C {lab_pin.sym} 1370 1490 0 0 {name=l125 sig_type=std_logic lab=P2}
N 1400 1510 1370 1510 {lab=P2B}
C {lab_pin.sym} 1370 1510 0 0 {name=l126 sig_type=std_logic lab=P2B}
N 1400 1530 1370 1530 {lab=VDD}
C {lab_pin.sym} 1370 1530 0 0 {name=l127 sig_type=std_logic lab=VDD}
N 1400 1550 1370 1550 {lab=VSS}
C {lab_pin.sym} 1370 1550 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {ota_switch.sym} 150 1860 0 0 {name=XTB1O}
N 50 1810 20 1810 {lab=TB1}
C {lab_pin.sym} 20 1810 0 0 {name=l129 sig_type=std_logic lab=TB1}
N 50 1830 20 1830 {lab=OUTP}
C {lab_pin.sym} 20 1830 0 0 {name=l130 sig_type=std_logic lab=OUTP}
N 50 1850 20 1850 {lab=P2}
C {lab_pin.sym} 20 1850 0 0 {name=l131 sig_type=std_logic lab=P2}
N 50 1870 20 1870 {lab=P2B}
C {lab_pin.sym} 20 1870 0 0 {name=l132 sig_type=std_logic lab=P2B}
N 50 1890 20 1890 {lab=VDD}
C {lab_pin.sym} 20 1890 0 0 {name=l133 sig_type=std_logic lab=VDD}
N 50 1910 20 1910 {lab=VSS}
C {lab_pin.sym} 20 1910 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {ota_switch.sym} 600 1860 0 0 {name=XTB2O}
N 500 1810 470 1810 {lab=TB2}
C {lab_pin.sym} 470 1810 0 0 {name=l135 sig_type=std_logic lab=TB2}
N 500 1830 470 1830 {lab=OUTN}
C {lab_pin.sym} 470 1830 0 0 {name=l136 sig_type=std_logic lab=OUTN}
N 500 1850 470 1850 {lab=P2}
C {lab_pin.sym} 470 1850 0 0 {name=l137 sig_type=std_logic lab=P2}
N 500 1870 470 1870 {lab=P2B}
C {lab_pin.sym} 470 1870 0 0 {name=l138 sig_type=std_logic lab=P2B}
N 500 1890 470 1890 {lab=VDD}
C {lab_pin.sym} 470 1890 0 0 {name=l139 sig_type=std_logic lab=VDD}
N 500 1910 470 1910 {lab=VSS}
C {lab_pin.sym} 470 1910 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {ota_switch.sym} 1050 1860 0 0 {name=XTB1C}
N 950 1810 920 1810 {lab=TB1}
C {lab_pin.sym} 920 1810 0 0 {name=l141 sig_type=std_logic lab=TB1}
N 950 1830 920 1830 {lab=VCM}
C {lab_pin.sym} 920 1830 0 0 {name=l142 sig_type=std_logic lab=VCM}
N 950 1850 920 1850 {lab=P1}
C {lab_pin.sym} 920 1850 0 0 {name=l143 sig_type=std_logic lab=P1}
N 950 1870 920 1870 {lab=P1B}
C {lab_pin.sym} 920 1870 0 0 {name=l144 sig_type=std_logic lab=P1B}
N 950 1890 920 1890 {lab=VDD}
C {lab_pin.sym} 920 1890 0 0 {name=l145 sig_type=std_logic lab=VDD}
N 950 1910 920 1910 {lab=VSS}
C {lab_pin.sym} 920 1910 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {ota_switch.sym} 1500 1860 0 0 {name=XTB2C}
N 1400 1810 1370 1810 {lab=TB2}
C {lab_pin.sym} 1370 1810 0 0 {name=l147 sig_type=std_logic lab=TB2}
N 1400 1830 1370 1830 {lab=VCM}
C {lab_pin.sym} 1370 1830 0 0 {name=l148 sig_type=std_logic lab=VCM}
N 1400 1850 1370 1850 {lab=P1}
C {lab_pin.sym} 1370 1850 0 0 {name=l149 sig_type=std_logic lab=P1}
N 1400 1870 1370 1870 {lab=P1B}
C {lab_pin.sym} 1370 1870 0 0 {name=l150 sig_type=std_logic lab=P1B}
N 1400 1890 1370 1890 {lab=VDD}
C {lab_pin.sym} 1370 1890 0 0 {name=l151 sig_type=std_logic lab=VDD}
N 1400 1910 1370 1910 {lab=VSS}
C {lab_pin.sym} 1370 1910 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {ota_switch.sym} 150 2220 0 0 {name=XTA1D}
N 50 2170 20 2170 {lab=TA1}
C {lab_pin.sym} 20 2170 0 0 {name=l153 sig_type=std_logic lab=TA1}
N 50 2190 20 2190 {lab=VCM}
C {lab_pin.sym} 20 2190 0 0 {name=l154 sig_type=std_logic lab=VCM}
N 50 2210 20 2210 {lab=PD}
C {lab_pin.sym} 20 2210 0 0 {name=l155 sig_type=std_logic lab=PD}
N 50 2230 20 2230 {lab=PDB}
C {lab_pin.sym} 20 2230 0 0 {name=l156 sig_type=std_logic lab=PDB}
N 50 2250 20 2250 {lab=VDD}
C {lab_pin.sym} 20 2250 0 0 {name=l157 sig_type=std_logic lab=VDD}
N 50 2270 20 2270 {lab=VSS}
C {lab_pin.sym} 20 2270 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {ota_switch.sym} 600 2220 0 0 {name=XTA2D}
N 500 2170 470 2170 {lab=TA2}
C {lab_pin.sym} 470 2170 0 0 {name=l159 sig_type=std_logic lab=TA2}
N 500 2190 470 2190 {lab=VCM}
C {lab_pin.sym} 470 2190 0 0 {name=l160 sig_type=std_logic lab=VCM}
N 500 2210 470 2210 {lab=PD}
C {lab_pin.sym} 470 2210 0 0 {name=l161 sig_type=std_logic lab=PD}
N 500 2230 470 2230 {lab=PDB}
C {lab_pin.sym} 470 2230 0 0 {name=l162 sig_type=std_logic lab=PDB}
N 500 2250 470 2250 {lab=VDD}
C {lab_pin.sym} 470 2250 0 0 {name=l163 sig_type=std_logic lab=VDD}
N 500 2270 470 2270 {lab=VSS}
C {lab_pin.sym} 470 2270 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {ota_switch.sym} 1050 2220 0 0 {name=XTB1D}
N 950 2170 920 2170 {lab=TB1}
C {lab_pin.sym} 920 2170 0 0 {name=l165 sig_type=std_logic lab=TB1}
N 950 2190 920 2190 {lab=VCM}
C {lab_pin.sym} 920 2190 0 0 {name=l166 sig_type=std_logic lab=VCM}
N 950 2210 920 2210 {lab=PD}
C {lab_pin.sym} 920 2210 0 0 {name=l167 sig_type=std_logic lab=PD}
N 950 2230 920 2230 {lab=PDB}
C {lab_pin.sym} 920 2230 0 0 {name=l168 sig_type=std_logic lab=PDB}
N 950 2250 920 2250 {lab=VDD}
C {lab_pin.sym} 920 2250 0 0 {name=l169 sig_type=std_logic lab=VDD}
N 950 2270 920 2270 {lab=VSS}
C {lab_pin.sym} 920 2270 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {ota_switch.sym} 1500 2220 0 0 {name=XTB2D}
N 1400 2170 1370 2170 {lab=TB2}
C {lab_pin.sym} 1370 2170 0 0 {name=l171 sig_type=std_logic lab=TB2}
N 1400 2190 1370 2190 {lab=VCM}
C {lab_pin.sym} 1370 2190 0 0 {name=l172 sig_type=std_logic lab=VCM}
N 1400 2210 1370 2210 {lab=PD}
C {lab_pin.sym} 1370 2210 0 0 {name=l173 sig_type=std_logic lab=PD}
N 1400 2230 1370 2230 {lab=PDB}
C {lab_pin.sym} 1370 2230 0 0 {name=l174 sig_type=std_logic lab=PDB}
N 1400 2250 1370 2250 {lab=VDD}
C {lab_pin.sym} 1370 2250 0 0 {name=l175 sig_type=std_logic lab=VDD}
N 1400 2270 1370 2270 {lab=VSS}
C {lab_pin.sym} 1370 2270 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1300 0 0 {name=MNA3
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
N 20 1270 20 1250 {lab=NA}
C {lab_pin.sym} 20 1250 0 1 {name=l177 sig_type=std_logic lab=NA}
N 20 1330 20 1350 {lab=VSS}
C {lab_pin.sym} 20 1350 0 1 {name=l178 sig_type=std_logic lab=VSS}
N -20 1300 -50 1300 {lab=PD}
C {lab_pin.sym} -50 1300 0 0 {name=l179 sig_type=std_logic lab=PD}
N 20 1300 50 1300 {lab=VSS}
C {lab_pin.sym} 50 1300 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1300 0 0 {name=MNB3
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
N 320 1270 320 1250 {lab=NB}
C {lab_pin.sym} 320 1250 0 1 {name=l181 sig_type=std_logic lab=NB}
N 320 1330 320 1350 {lab=VSS}
C {lab_pin.sym} 320 1350 0 1 {name=l182 sig_type=std_logic lab=VSS}
N 280 1300 250 1300 {lab=PD}
C {lab_pin.sym} 250 1300 0 0 {name=l183 sig_type=std_logic lab=PD}
N 320 1300 350 1300 {lab=VSS}
C {lab_pin.sym} 350 1300 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2700 0 0 {name=MDA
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
N 20 2670 20 2650 {lab=VCTRL}
C {lab_pin.sym} 20 2650 0 1 {name=l185 sig_type=std_logic lab=VCTRL}
N 20 2730 20 2750 {lab=VCTRL}
C {lab_pin.sym} 20 2750 0 1 {name=l186 sig_type=std_logic lab=VCTRL}
N -20 2700 -50 2700 {lab=P1B}
C {lab_pin.sym} -50 2700 0 0 {name=l187 sig_type=std_logic lab=P1B}
N 20 2700 50 2700 {lab=VSS}
C {lab_pin.sym} 50 2700 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2700 0 0 {name=MDB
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
N 320 2670 320 2650 {lab=VCTRL}
C {lab_pin.sym} 320 2650 0 1 {name=l189 sig_type=std_logic lab=VCTRL}
N 320 2730 320 2750 {lab=VCTRL}
C {lab_pin.sym} 320 2750 0 1 {name=l190 sig_type=std_logic lab=VCTRL}
N 280 2700 250 2700 {lab=P2B}
C {lab_pin.sym} 250 2700 0 0 {name=l191 sig_type=std_logic lab=P2B}
N 320 2700 350 2700 {lab=VSS}
C {lab_pin.sym} 350 2700 0 1 {name=l192 sig_type=std_logic lab=VSS}
