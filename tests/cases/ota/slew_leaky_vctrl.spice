* slew stand-in for ota_classab whose output common mode follows vctrl, which leaks a set current
*
* the rates and hand figures of slew_rise_slower.spice, and the common-mode error of the servo
* The output common mode is VCM + kcm (v0 - vctrl), and ileak, ileak_high with BOOST high and
* ileak_low with BOOST low, flows out of vctrl to ground, which has no other dc path. The servo of
* benches/ota_slew.spice then stands at vctrl + ileak servo_res, and the error e solves
* e = (servo_limit / servo_gain) sinh((v0 - e / kcm + ileak servo_res) / servo_limit).
* With servo_gain 1e6, servo_res 10 GOhm and servo_limit 200 V:
* kcm 1, v0 0.9 V: ileak 0 gives 0.90 uV, 10 nA 0.10523 mV, -10 nA -0.10321 mV, 15 nA 0.16563 mV
*    and -15 nA -0.16330 mV
* kcm 1e-3, v0 0.9 V: ileak 78.2 nA gives 4.8893 mV and 79.1 nA 5.1089 mV, -78.4 nA -4.8941 mV
*    and -79.3 nA -5.1139 mV
.subckt ota_classab VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 BOOST PD
.param irise_high=12u ifall_high=15u irise_low=5u ifall_low=6u
.param gm=0.1m cint=1p rcm=10k iquiet=20u rleak=1t
.param ileak_high=0 ileak_low=0 kcm=1 v0=0.9

* mode, 1 with BOOST high
Bmode mode 0 v = u(v(boost, vss) - v(vdd, vss) / 2)

* clamped integrator, its current as the voltage of node charge
Bclamp charge 0 v = min(max(gm * v(inp, inn), -(ifall_high * v(mode) + ifall_low * (1 - v(mode)))),
+ irise_high * v(mode) + irise_low * (1 - v(mode)))
Bcharge 0 x i = v(charge)
Cx x 0 {cint}
Rx x 0 {rleak}

* outputs, supply and the nets that the testbench reaches
Boutp OUTP 0 v = v(vcm) + v(x) / 2 + rcm * v(charge) + kcm * (v0 - v(vctrl))
Boutn OUTN 0 v = v(vcm) - v(x) / 2 + rcm * v(charge) + kcm * (v0 - v(vctrl))
Bsupply VDD VSS i = iquiet + abs(v(charge))
Rbias IBIAS VSS 1k
Cvctrl vctrl 0 1p
Bleak vctrl 0 i = ileak_high * v(mode) + ileak_low * (1 - v(mode))
.ends
