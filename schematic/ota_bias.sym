v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 120 80 120 {}
L 4 -80 -100 -80 120 {}
L 4 80 -100 80 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
L 7 -100 -80 -80 -80 {}
T {VDD} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
L 7 -100 -60 -80 -60 {}
T {VSS} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IBIAS dir=inout}
L 7 -100 -40 -80 -40 {}
T {IBIAS} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TAIL dir=inout}
L 7 -100 -20 -80 -20 {}
T {TAIL} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=out}
L 7 -100 0 -80 0 {}
T {VREF} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VBP dir=out}
L 7 -100 20 -80 20 {}
T {VBP} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VBPC dir=out}
L 7 -100 40 -80 40 {}
T {VBPC} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=PD dir=in}
L 7 -100 60 -80 60 {}
T {PD} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=PDB dir=in}
L 7 -100 80 -80 80 {}
T {PDB} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VPP dir=out}
L 7 -100 100 -80 100 {}
T {VPP} -75 94 0 0 0.2 0.2 {}
T {@symname} -60 -130 0 0 0.25 0.25 {}
T {@name} -60 -115 0 0 0.25 0.25 {}
