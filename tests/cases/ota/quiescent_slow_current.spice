* quiescent stand-in for ota_classab, whose common mode sits at VCM at once while its current rises slowly
*
* hand figures in benches/ota_quiescent.spice, with the 1 uA of the testbench's IBIAS
* The current rises to 25 uA as 1 - exp(-t / 5 us) after PD falls, as the schematic of 22 December
* 2026 did at tt, and the common mode is at VCM at once. The mean of the k-th window of 5 us is
* 1 - exp(-(k - 1)) (1 - exp(-1)) of 25 uA: 0.368, 0.767, 0.915, 0.968, 0.988, 0.9957, 0.9984.
* Windows 6 and 7 are the first two whose means agree within 0.5 %, so
* iq_ua = 1 + 25 * 0.99843 = 25.961 in both modes and vocm_err_mv = 0; the early mean of
* window 2 would read 20.19.
.subckt ota_classab VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 BOOST PD
.param itail=25u tau_current=5u tau_cm=1n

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
