* one nfet with its drain on OUT and its gate on IN
.subckt one VSS IN OUT
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
.ends
