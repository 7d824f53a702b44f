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
C {ipin.sym} -400 240 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 280 0 0 {name=p8 lab=IBIAS}
C {ipin.sym} -400 320 0 0 {name=p9 lab=PHI1}
C {ipin.sym} -400 360 0 0 {name=p10 lab=PHI2}
C {ipin.sym} -400 400 0 0 {name=p11 lab=BOOST}
C {ipin.sym} -400 440 0 0 {name=p12 lab=PD}
C {ota_core.sym} 150 0 0 0 {name=xcore}
N 50 -90 20 -90 {lab=VDD}
C {lab_pin.sym} 20 -90 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 50 -70 20 -70 {lab=VSS}
C {lab_pin.sym} 20 -70 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 50 -50 20 -50 {lab=INP}
C {lab_pin.sym} 20 -50 0 0 {name=l3 sig_type=std_logic lab=INP}
N 50 -30 20 -30 {lab=INN}
C {lab_pin.sym} 20 -30 0 0 {name=l4 sig_type=std_logic lab=INN}
N 50 -10 20 -10 {lab=OUTP}
C {lab_pin.sym} 20 -10 0 0 {name=l5 sig_type=std_logic lab=OUTP}
N 50 10 20 10 {lab=OUTN}
C {lab_pin.sym} 20 10 0 0 {name=l6 sig_type=std_logic lab=OUTN}
N 50 30 20 30 {lab=tail}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=tail}
N 50 50 20 50 {lab=vbpc}
C {lab_pin.sym} 20 50 0 0 {name=l8 sig_type=std_logic lab=vbpc}
N 50 70 20 70 {lab=IBIAS}
C {lab_pin.sym} 20 70 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
N 50 90 20 90 {lab=vctrl}
C {lab_pin.sym} 20 90 0 0 {name=l10 sig_type=std_logic lab=vctrl}
N 50 110 20 110 {lab=PD}
C {lab_pin.sym} 20 110 0 0 {name=l47 sig_type=std_logic lab=PD}
N 50 130 20 130 {lab=BOOST}
C {lab_pin.sym} 20 130 0 0 {name=l48 sig_type=std_logic lab=BOOST}
N 50 150 20 150 {lab=boostb}
C {lab_pin.sym} 20 150 0 0 {name=l49 sig_type=std_logic lab=boostb}
N 50 170 20 170 {lab=vpp}
C {lab_pin.sym} 20 170 0 0 {name=l52 sig_type=std_logic lab=vpp}
C {ota_tail.sym} 600 0 0 0 {name=xtail}
N 500 -70 470 -70 {lab=VDD}
C {lab_pin.sym} 470 -70 0 0 {name=l11 sig_type=std_logic lab=VDD}
N 500 -50 470 -50 {lab=VSS}
C {lab_pin.sym} 470 -50 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 500 -30 470 -30 {lab=INP}
C {lab_pin.sym} 470 -30 0 0 {name=l13 sig_type=std_logic lab=INP}
N 500 -10 470 -10 {lab=INN}
C {lab_pin.sym} 470 -10 0 0 {name=l14 sig_type=std_logic lab=INN}
N 500 10 470 10 {lab=tail}
C {lab_pin.sym} 470 10 0 0 {name=l15 sig_type=std_logic lab=tail}
N 500 30 470 30 {lab=vbp}
C {lab_pin.sym} 470 30 0 0 {name=l16 sig_type=std_logic lab=vbp}
N 500 50 470 50 {lab=BOOST}
C {lab_pin.sym} 470 50 0 0 {name=l17 sig_type=std_logic lab=BOOST}
N 500 70 470 70 {lab=pdb}
C {lab_pin.sym} 470 70 0 0 {name=l18 sig_type=std_logic lab=pdb}
N 500 90 470 90 {lab=boostb}
C {lab_pin.sym} 470 90 0 0 {name=l50 sig_type=std_logic lab=boostb}
C {ota_bias.sym} 1050 0 0 0 {name=xbias}
N 950 -80 920 -80 {lab=VDD}
C {lab_pin.sym} 920 -80 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 950 -60 920 -60 {lab=VSS}
C {lab_pin.sym} 920 -60 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 950 -40 920 -40 {lab=IBIAS}
C {lab_pin.sym} 920 -40 0 0 {name=l21 sig_type=std_logic lab=IBIAS}
N 950 -20 920 -20 {lab=tail}
C {lab_pin.sym} 920 -20 0 0 {name=l22 sig_type=std_logic lab=tail}
N 950 0 920 0 {lab=vref}
C {lab_pin.sym} 920 0 0 0 {name=l23 sig_type=std_logic lab=vref}
N 950 20 920 20 {lab=vbp}
C {lab_pin.sym} 920 20 0 0 {name=l24 sig_type=std_logic lab=vbp}
N 950 40 920 40 {lab=vbpc}
C {lab_pin.sym} 920 40 0 0 {name=l25 sig_type=std_logic lab=vbpc}
N 950 60 920 60 {lab=PD}
C {lab_pin.sym} 920 60 0 0 {name=l26 sig_type=std_logic lab=PD}
N 950 80 920 80 {lab=pdb}
C {lab_pin.sym} 920 80 0 0 {name=l27 sig_type=std_logic lab=pdb}
N 950 100 920 100 {lab=vpp}
C {lab_pin.sym} 920 100 0 0 {name=l51 sig_type=std_logic lab=vpp}
C {ota_cmfb.sym} 1500 0 0 0 {name=xcmfb}
N 1400 -100 1370 -100 {lab=VDD}
C {lab_pin.sym} 1370 -100 0 0 {name=l28 sig_type=std_logic lab=VDD}
N 1400 -80 1370 -80 {lab=VSS}
C {lab_pin.sym} 1370 -80 0 0 {name=l29 sig_type=std_logic lab=VSS}
N 1400 -60 1370 -60 {lab=OUTP}
C {lab_pin.sym} 1370 -60 0 0 {name=l30 sig_type=std_logic lab=OUTP}
N 1400 -40 1370 -40 {lab=OUTN}
C {lab_pin.sym} 1370 -40 0 0 {name=l31 sig_type=std_logic lab=OUTN}
N 1400 -20 1370 -20 {lab=VCM}
C {lab_pin.sym} 1370 -20 0 0 {name=l32 sig_type=std_logic lab=VCM}
N 1400 0 1370 0 {lab=vref}
C {lab_pin.sym} 1370 0 0 0 {name=l33 sig_type=std_logic lab=vref}
N 1400 20 1370 20 {lab=vctrl}
C {lab_pin.sym} 1370 20 0 0 {name=l34 sig_type=std_logic lab=vctrl}
N 1400 40 1370 40 {lab=PHI1}
C {lab_pin.sym} 1370 40 0 0 {name=l35 sig_type=std_logic lab=PHI1}
N 1400 60 1370 60 {lab=PHI2}
C {lab_pin.sym} 1370 60 0 0 {name=l36 sig_type=std_logic lab=PHI2}
N 1400 80 1370 80 {lab=PD}
C {lab_pin.sym} 1370 80 0 0 {name=l37 sig_type=std_logic lab=PD}
N 1400 100 1370 100 {lab=pdb}
C {lab_pin.sym} 1370 100 0 0 {name=l38 sig_type=std_logic lab=pdb}
C {ota_pd.sym} 150 360 0 0 {name=xpd}
N 50 290 20 290 {lab=VDD}
C {lab_pin.sym} 20 290 0 0 {name=l39 sig_type=std_logic lab=VDD}
N 50 310 20 310 {lab=VSS}
C {lab_pin.sym} 20 310 0 0 {name=l40 sig_type=std_logic lab=VSS}
N 50 330 20 330 {lab=PD}
C {lab_pin.sym} 20 330 0 0 {name=l41 sig_type=std_logic lab=PD}
N 50 350 20 350 {lab=pdb}
C {lab_pin.sym} 20 350 0 0 {name=l42 sig_type=std_logic lab=pdb}
N 50 370 20 370 {lab=OUTP}
C {lab_pin.sym} 20 370 0 0 {name=l43 sig_type=std_logic lab=OUTP}
N 50 390 20 390 {lab=OUTN}
C {lab_pin.sym} 20 390 0 0 {name=l44 sig_type=std_logic lab=OUTN}
N 50 410 20 410 {lab=VCM}
C {lab_pin.sym} 20 410 0 0 {name=l45 sig_type=std_logic lab=VCM}
N 50 430 20 430 {lab=vctrl}
C {lab_pin.sym} 20 430 0 0 {name=l46 sig_type=std_logic lab=vctrl}
