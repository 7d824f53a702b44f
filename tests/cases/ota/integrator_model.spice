* settling and offset stand-in for ota_classab: an integrator with a unity frequency set by hand
*
* hand figures in benches/ota_settle.spice, feedback factor 1/2, step 1.2 V, band 0.146 mV
* The differential output is the voltage x of an integrator whose input is the input difference,
* dx/dt = wu v(inp, inn), and the outputs are ideal sources about VCM, so the closed loop has the
* time constant tau = 1 / (wu / 2) = 40 ns with wu = 5e7 and settles in tau ln(8192) = 360.4 ns,
* plus about 1 ns for the 2 ns edge of the step. gain sets the dc gain of the integrator.
* gamma adds gamma times x less its low-passed copy (time constant taus) to the input. The loop
* then leaves a slow term a e^(-t / tau_slow) of the step, with a = (2 gamma) / (1 - 2 gamma) and
* tau_slow = taus (1 - 2 gamma) when the loop is fast: gamma 9.98e-4 and taus 2.505 us give 0.2 %
* and 2.5 us, which settle in 2.5 us ln(8192 * 0.002) = 6.991 us. The two equations of the model,
* integrated in steps of 0.2 ns with the loop of 40 ns, settle in 7.071 us.
* tau2 above 0 puts a second pole in the input, which makes the loop ring: tau2 = 111.1 ns gives a
* damping of 0.3, hand figures in tests/bench_settle.test.
* hum adds a sine of fhum to the input, which never settles; kick adds a pulse of 20 ns at every
* clock period, which repeats each period as the kicks of a switched-capacitor CMFB do.
*
* hand figures in benches/ota_offset.spice
* vos_high with BOOST high and vos_low with BOOST low add to the input difference. In unity
* feedback the differential output is vos A / (1 + A), A the gain, and vos_mv is the larger of
* both modes with its sign: 2.000 with 2 mV and -1 mV, 1.980 with 2 mV and a gain of 100.
.subckt ota_classab VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 BOOST PD
.param wu=5e7 gain=1e12 gamma=0 taus=2.505u tau2=0 hum=0 fhum=1.7meg kick=0
.param vos_high=0 vos_low=0

* input difference with its offset and disturbances
Bmode mode 0 v = u(v(boost, vss) - v(vdd, vss) / 2)
Vpulse pulse 0 pulse(0 1 0 1n 1n 20n 500n)
Bin vin 0 v = v(inp, inn) + vos_high * v(mode) + vos_low * (1 - v(mode)) + gamma * (v(x) - v(xlow))
+ + hum * sin(2 * pi * fhum * time) + kick * v(pulse)
Rsecond vin second {max(tau2, 1e-15) / 1e-12}
Csecond second 0 1p

* integrator and its slow copy
Bintegrator 0 x i = 1e-12 * wu * (tau2 > 0 ? v(second) : v(vin))
Cx x 0 1p
Rx x 0 {gain / (1e-12 * wu)}
Bcopy copy 0 v = v(x)
Rlow copy xlow {taus / 1e-12}
Clow xlow 0 1p

* outputs and the nets that the testbench reaches
Boutp OUTP 0 v = v(vcm) + v(x) / 2
Boutn OUTN 0 v = v(vcm) - v(x) / 2
Rsupply VDD VSS 100k
Rbias IBIAS VSS 1k
.ends
