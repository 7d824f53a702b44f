* slew stand-in for ota_classab whose differential output slews at hand-set rates, whose closed loop reaches 2/3 of the step
*
* hand figures in benches/ota_slew.spice
* The differential output is the voltage x of a 1 pF integrator, charged by a transconductance
* of 10 uS clamped at irise and ifall. In the testbench's unity feedback the input difference is
* at least 0.2 V between the 20 % and 80 % points of a 1 V step, where the clamp holds, so each
* edge runs at exactly its clamp current over 1 pF.
* BOOST high: rise 12 V/us, fall 15 V/us
* BOOST low: rise 5 V/us, fall 6 V/us
* The output common mode leaves VCM by 10 kOhm times the signed integrator current, and the
* supply current is 20 uA plus the integrator current plus the 1 uA of the testbench's IBIAS.
* A leak of 200 kOhm across the integrator gives a dc gain of 2, so the output settles at 2/3 of the step, never reaches 80 % of it, and no slew figure is printed.
.subckt ota_classab VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 BOOST PD
.param irise_high=12u ifall_high=15u irise_low=5u ifall_low=6u
.param gm=10u cint=1p rcm=10k iquiet=20u rleak=200k

* mode, 1 with BOOST high
Bmode mode 0 v = u(v(boost, vss) - v(vdd, vss) / 2)

* clamped integrator, its current as the voltage of node charge
Bclamp charge 0 v = min(max(gm * v(inp, inn), -(ifall_high * v(mode) + ifall_low * (1 - v(mode)))),
+ irise_high * v(mode) + irise_low * (1 - v(mode)))
Bcharge 0 x i = v(charge)
Cx x 0 {cint}
Rx x 0 {rleak}

* outputs, supply and the nets that the testbench reaches
Boutp OUTP 0 v = v(vcm) + v(x) / 2 + rcm * v(charge)
Boutn OUTN 0 v = v(vcm) - v(x) / 2 + rcm * v(charge)
Bsupply VDD VSS i = iquiet + abs(v(charge))
Rbias IBIAS VSS 1k
Rvctrl vctrl 0 1meg
.ends
