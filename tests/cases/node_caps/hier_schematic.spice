* a stage placed twice over by m=2, its inner net MID named through the instance xcell
.subckt top VDD VSS A OUT
xcell VDD VSS A OUT stage
XR1 OUT VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1 m=1
.ends

.subckt stage VDD VSS IN Y
*.PININFO VDD:B VSS:B IN:I Y:O
XM1 Y IN MID VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
XM2 MID IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1 Y VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2 m=2
.ends
