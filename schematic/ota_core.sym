v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 190 80 190 {}
L 4 -80 -110 -80 190 {}
L 4 80 -110 80 190 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VDD dir=inout}
L 7 -100 -90 -80 -90 {}
T {VDD} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VSS dir=inout}
L 7 -100 -70 -80 -70 {}
T {VSS} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=INP dir=in}
L 7 -100 -50 -80 -50 {}
T {INP} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INN dir=in}
L 7 -100 -30 -80 -30 {}
T {INN} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=OUTP dir=out}
L 7 -100 -10 -80 -10 {}
T {OUTP} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=OUTN dir=out}
L 7 -100 10 -80 10 {}
T {OUTN} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=TAIL dir=inout}
L 7 -100 30 -80 30 {}
T {TAIL} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VBPC dir=in}
L 7 -100 50 -80 50 {}
T {VBPC} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VBNC dir=in}
L 7 -100 70 -80 70 {}
T {VBNC} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=VCTRL dir=in}
L 7 -100 90 -80 90 {}
T {VCTRL} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=PD dir=in}
L 7 -100 110 -80 110 {}
T {PD} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=BOOST dir=in}
L 7 -100 130 -80 130 {}
T {BOOST} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=BOOSTB dir=in}
L 7 -100 150 -80 150 {}
T {BOOSTB} -75 144 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=VPP dir=in}
L 7 -100 170 -80 170 {}
T {VPP} -75 164 0 0 0.2 0.2 {}
T {@symname} -60 -140 0 0 0.25 0.25 {}
T {@name} -60 -125 0 0 0.25 0.25 {}
