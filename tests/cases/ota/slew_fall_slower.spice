* slew stand-in for ota_classab whose differential output slews at hand-set rates, fall slower
*
* hand figures in benches/ota_slew.spice
* The differential output is the voltage x of a 1 pF integrator, charged by a transconductance
* of 0.1 mS clamped at irise and ifall. In the testbench's unity feedback the input difference is
* at least 0.2 V between the 20 % and 80 % points of a 1 V step, where the clamp holds, so each
* edge runs at exactly its clamp current over 1 pF.
* BOOST high: rise 15 V/us, fall 12 V/us, so sr_vus = 12
* BOOST low: rise 6 V/us, fall 5 V/us, so sr_static_vus = 5 and boost_x = 2.4
* The output common mode leaves VCM by 10 kOhm times the signed integrator current, and the
* supply current is 20 uA plus the integrator current plus the 1 uA of the testbench's IBIAS.
* cm_dev_mv = 150 (rising edge, BOOST high, above VCM) and ipeak_ua = 36 (BOOST high)
.subckt ota_classab VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 BOOST PD
.param irise_high=15u ifall_high=12u irise_low=6u ifall_low=5u
.param gm=0.1m cint=1p rcm=10k iquiet=20u rleak=1t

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
