* quiescent stand-in for ota_classab whose outputs sit 2 V apart whatever the inputs, as a clamped output would
*
* for benches/ota_quiescent.spice
* The outputs sit 1 V above and 1 V below VCM, so the common mode is at VCM while the differential
* output is 2 V, and the testbench prints no figure although current and common mode settle.
.subckt ota_classab VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 BOOST PD
.param ihigh=25u ilow=22u cmhigh=10m cmlow=-30m tau_current=1n tau_cm=1n

* mode, 1 with BOOST high, and on, 1 once PD has fallen
Bmode mode 0 v = u(v(boost, vss) - v(vdd, vss) / 2)
Bon on 0 v = 1 - u(v(pd, vss) - v(vdd, vss) / 2)

* settling of the current and of the common mode, each a first-order lag of on
Rcurrent on xcurrent 1k
Ccurrent xcurrent 0 {tau_current / 1k}
Rcm on xcm 1k
Ccm xcm 0 {tau_cm / 1k}

* outputs, supply and the nets that the testbench reaches
Boutp OUTP 0 v = v(vcm) + 1
Boutn OUTN 0 v = v(vcm) - 1
Bsupply VDD VSS i = v(xcurrent) * (ihigh * v(mode) + ilow * (1 - v(mode)))
Rbias IBIAS VSS 1k
Rvctrl vctrl 0 1meg
.ends
