* quiescent stand-in for ota_classab, whose current is there at once while its common mode settles slowly
*
* hand figures in benches/ota_quiescent.spice, with the 1 uA of the testbench's IBIAS
* The common mode starts 40 mV above VCM when PD falls and decays as exp(-t / 5 us), and the
* current is 25 uA at once. The mean offset of the k-th window of 5 us is
* 40 mV exp(-(k - 1)) (1 - exp(-1)): 25.28, 9.30, 3.42, 1.26 and 0.463 mV. Windows 4 and 5 are
* the first two whose means agree within 1 mV, so vocm_err_mv = 0.463 and iq_ua = 26 in both
* modes; the early mean of window 2 would read 9.30.
.subckt ota_classab VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 BOOST PD
.param itail=25u tau_current=1n tau_cm=5u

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
Boutp OUTP 0 v = v(vcm) + 40m * (v(on) - v(xcm)) + 50 * v(inp, inn)
Boutn OUTN 0 v = v(vcm) + 40m * (v(on) - v(xcm)) - 50 * v(inp, inn)
Bsupply VDD VSS i = itail * v(xcurrent)
Rbias IBIAS VSS 1k
Rvctrl vctrl 0 1meg
.ends
