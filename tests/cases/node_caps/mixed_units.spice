* one device in metres and one in um
.subckt one VSS IN OUT
X0 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.8p pd=5u as=0.58p ps=4.58u w=2u l=1u
X1 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.8 pd=5 as=0.58 ps=4.58 w=2 l=1
.ends
