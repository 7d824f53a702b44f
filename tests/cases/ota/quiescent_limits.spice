* quiescent stand-in for ota_classab whose settling steps can be set just inside and just past the testbench's limits
*
* hand figures in benches/ota_quiescent.spice, with the 1 uA of the testbench's IBIAS
* The current ramps from 0 at PD falling (2 us) to 25 uA over tramp. At 7 us, the start of the
* second window of 5 us, the current steps up by dcurrent and the common mode by dcm within 1 ns.
* The outputs sit vod apart whatever the inputs.
* With the defaults the second window agrees with the first, and iq_ua = 26 and vocm_err_mv = 0.
* The 1 ns ramp at 2 us leaves the first window's mean 3 nA short of 26 uA, so a step of the
* current over 0.1277 uA (0.5 % of the second window's mean) or of the common mode over 1 mV moves
* the settling to the third window; vod over 0.2 V prints no figure. A ramp that ends at 42 us settles in window 10, the last; one that ends at 47 us does
* not settle.
.subckt ota_classab VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 BOOST PD
.param itail=25u tramp=1n dcurrent=0 dcm=0 vod=0

* outputs, supply and the nets that the testbench reaches
Bsupply VDD VSS i = itail * min(1, max(0, time - 2u) / tramp) + dcurrent * min(1, max(0, time - 7u) / 1n)
Boutp OUTP 0 v = v(vcm) + vod / 2 + dcm * min(1, max(0, time - 7u) / 1n)
Boutn OUTN 0 v = v(vcm) - vod / 2 + dcm * min(1, max(0, time - 7u) / 1n)
Rbias IBIAS VSS 1k
Rvctrl vctrl 0 1meg
.ends
