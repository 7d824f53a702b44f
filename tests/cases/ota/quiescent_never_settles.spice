* quiescent stand-in for ota_classab, whose current rises too slowly to settle within the testbench's count of periods
*
* hand figures in benches/ota_quiescent.spice, with the 1 uA of the testbench's IBIAS
* The current rises as 1 - exp(-t / 1 ms) towards 25 uA after PD falls, so each 5 us window is
* more than 0.5 % above the one before until the last, and the testbench prints no figure.
.subckt ota_classab VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 BOOST PD
.param itail=25u tau_current=1m tau_cm=1n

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
Boutp OUTP 0 v = v(vcm) + 0 + 50 * v(inp, inn)
Boutn OUTN 0 v = v(vcm) + 0 - 50 * v(inp, inn)
Bsupply VDD VSS i = itail * v(xcurrent)
Rbias IBIAS VSS 1k
Rvctrl vctrl 0 1meg
.ends
