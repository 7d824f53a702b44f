* power-down stand-in for ota_classab with a wake set by hand
*
* hand figures in benches/ota_pd.spice, clock period 0.5 us, PD falling at 4 us
* With PD high the supply current is ileak_high with BOOST high and ileak_low with BOOST low.
* After PD falls it is iquiet (1 - e^(-t / tau_high)) or with tau_low, plus a pulse of +200 uA
* and one of -200 uA, 2 ns each, at every rising edge of PHI1, whose mean over a period is zero.
* With the 1 uA that the testbench's IBIAS draws once PD falls, the mean over period k from PD
* falling is iquiet + 1 uA less iquiet e^(-k T / tau) (tau / T) (1 - e^(-T / tau)), within 10 % of
* 27 uA from the first k with 26 uA e^(-k T / tau) (tau / T) (1 - e^(-T / tau)) <= 2.7 uA.
* tau 2 us: (tau / T) (1 - e^(-T / tau)) = 0.8848, k T >= 4.285 us, so k = 9 and twake_us = 4.5.
* tau 1 us: 0.7869, k T >= 2.025 us, so k = 5 and twake_us = 2.5.
* The output common mode leaves VCM by cm0 e^(-t / tau_cm). With cm0 0.5 V and tau_cm 3 us the
* mean of period k is cm0 e^(-k T / tau_cm) (tau_cm / T) (1 - e^(-T / tau_cm)), 0.9211 cm0
* e^(-k T / tau_cm), within 50 mV from k T >= 6.661 us, so k = 14 and twake_us = 7.0.
.subckt ota_classab VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 BOOST PD
.param ileak_high=50n ileak_low=20n iquiet=26u tau_high=2u tau_low=1u cm0=0 tau_cm=3u

Bmode mode 0 v = u(v(boost, vss) - v(vdd, vss) / 2)
Bawake awake 0 v = u(v(vdd, vss) / 2 - v(pd, vss))
* time since PD fell, held at 0 while PD is high
Bclock 0 since i = 1e-12 * v(awake)
Csince since 0 1p
Rsince since 0 1e15
Vspike spike_gate 0 pulse(0 1 10n 0.1n 0.1n 2n 500n)
Vspike_back spike_back 0 pulse(0 1 12.2n 0.1n 0.1n 2n 500n)

Bsupply VDD VSS i = (1 - v(awake)) * (ileak_high * v(mode) + ileak_low * (1 - v(mode)))
+ + v(awake) * iquiet * (1 - exp(-v(since) / (tau_high * v(mode) + tau_low * (1 - v(mode)))))
+ + 200e-6 * (v(spike_gate) - v(spike_back))
Boutp OUTP 0 v = v(vcm) + v(awake) * cm0 * exp(-v(since) / tau_cm)
Boutn OUTN 0 v = v(vcm) + v(awake) * cm0 * exp(-v(since) / tau_cm)
Rbias IBIAS VSS 1k
.ends
