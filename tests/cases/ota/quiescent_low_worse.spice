* quiescent stand-in for ota_classab, whose current is larger with BOOST low and whose common mode is further off with BOOST high
*
* hand figures in benches/ota_quiescent.spice, with the 1 uA of the testbench's IBIAS
* BOOST high: 22 uA and 30 mV above VCM; BOOST low: 25 uA and 10 mV below VCM
* Both settle within a nanosecond of PD falling, so the second window is settled.
* iq_ua = 26 (BOOST low) and vocm_err_mv = 30 (BOOST high)
.subckt ota_classab VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 BOOST PD
.param ihigh=22u ilow=25u cmhigh=30m cmlow=-10m tau_current=1n tau_cm=1n

* mode, 1 with BOOST high, and on, 1 once PD has fallen
Bmode mode 0 v = u(v(boost, vss) - v(vdd, vss) / 2)
Bon on 0 v = 1 - u(v(pd, vss) - v(vdd, vss) / 2)

* settling of the current and of the common mode, each a first-order lag of on
Rcurrent on xcurrent 1k
Ccurrent xcurrent 0 {tau_current / 1k}
Rcm on xcm 1k
Ccm xcm 0 {tau_cm / 1k}

* outputs, supply and the nets that the testbench reaches
* The outputs follow the inputs' difference with a gain of 100, so that the testbench's feedback
* holds them together.
Boutp OUTP 0 v = v(vcm) + v(xcm) * (cmhigh * v(mode) + cmlow * (1 - v(mode))) + 50 * v(inp, inn)
Boutn OUTN 0 v = v(vcm) + v(xcm) * (cmhigh * v(mode) + cmlow * (1 - v(mode))) - 50 * v(inp, inn)
Bsupply VDD VSS i = v(xcurrent) * (ihigh * v(mode) + ilow * (1 - v(mode)))
Rbias IBIAS VSS 1k
Rvctrl vctrl 0 1meg
.ends
