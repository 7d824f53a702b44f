v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 110 80 110 {}
L 4 -80 -90 -80 110 {}
L 4 80 -90 80 110 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VDD dir=inout}
L 7 -100 -70 -80 -70 {}
T {VDD} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
L 7 -100 -50 -80 -50 {}
T {VSS} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in}
L 7 -100 -30 -80 -30 {}
T {INP} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INN dir=in}
L 7 -100 -10 -80 -10 {}
T {INN} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=TAIL dir=out}
L 7 -100 10 -80 10 {}
T {TAIL} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VBP dir=in}
L 7 -100 30 -80 30 {}
T {VBP} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=BOOST dir=in}
L 7 -100 50 -80 50 {}
T {BOOST} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=PDB dir=in}
L 7 -100 70 -80 70 {}
T {PDB} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=BOOSTB dir=out}
L 7 -100 90 -80 90 {}
T {BOOSTB} -75 84 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.25 0.25 {}
T {@name} -60 -105 0 0 0.25 0.25 {}
