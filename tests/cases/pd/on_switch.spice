* power-down stand-in for ota_classab with a wide PMOS fully on and nothing to carry current
*
* As the input pair of the OTA in power-down: its source is held at VDD, its gate at VCM, and
* its drain goes only to a device that is off, so no current flows in it. Its conductance is
* about 0.1 S, so a node voltage found to a microvolt would read as some 100 nA.
.subckt ota_classab VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 BOOST PD
Xpair drain VCM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=12 m=12
Xcut OUTP VDD drain VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
* a capacitor, whose current ngspice prints first, because print all stops when its first
* vector is one of the empty terminal currents of a device
Cdrain drain VDD 1p
Routp OUTP VCM 1meg
Routn OUTN VCM 1meg
Rbias IBIAS VSS 1meg
.ends
