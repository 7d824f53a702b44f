settling of ota_classab as a switched-capacitor gain stage of feedback factor 1/2, BOOST high, CMFB clocks running

.param cs=1p
.param cf=1p
.param ldiff=2p
.param vstep=1.2
.param tclk=500n
.param tgap=10n
.param tedge=2n
.param tpd=2u
.param twake=20u
.param tamp=20u
.param tswitch=2n

* The band of 1/8192 of the step is 0.15 mV, and where a slow term crosses it 1 uV moves the
* figure by about 10 ns, so the output is integrated at reltol 1e-6 with a largest step of
* 0.2 ns. At tt that read 6366.5 ns against 6367.8 ns at 1e-7 and 0.02 ns, 0.5 % of the limit,
* and 6356.7 ns at 1e-5 and 2 ns (Settling and offset runs, 22 December 2026).
.options reltol=1e-6

.csparam vstep={vstep}
.csparam tamp={tamp}
.csparam tstart={tpd + twake}
.csparam tclk={tclk}
.csparam ideal={vstep / 2}

* supply, bias and logic
* PD is high for tpd and then falls, and the reset phase lasts twake after it. The clocks run
* from the start, because PD gates them inside the block.
Vdd vdd 0 {vdd}
Vcm vcm 0 1.2
Ibias vdd ibias 1u
Vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd + tedge} 0)
Vphi1 phi1 0 pulse(0 {vdd} {tgap} {tedge} {tedge} {tclk / 2 - 2 * tgap - 2 * tedge} {tclk})
Vphi2 phi2 0 pulse(0 {vdd} {tclk / 2 + tgap} {tedge} {tedge} {tclk / 2 - 2 * tgap - 2 * tedge} {tclk})
Vboost boost 0 {vdd}

Xdut vdd 0 inp inn outp outn vcm ibias phi1 phi2 boost pd ota_classab
Cload outp outn {ldiff}

* switched-capacitor stage
* OUTP follows INP - INN, so each feedback capacitor returns an output to the opposite input.
* In the reset phase a switch closes each feedback path through a source of vstep / 4, which
* charges the feedback capacitors and holds the differential output at -vstep / 2, inside the
* range where the gain row holds. At tpd + twake the reset switches open and the sampled inputs
* step by vstep / 2 each, which moves the differential output by vstep, to +vstep / 2.
Cfp inn outp {cf}
Cfn inp outn {cf}
Csp sourcep inn {cs}
Csn sourcen inp {cs}
Vsourcep sourcep vcm pwl(0 0 {tpd + twake} 0 {tpd + twake + tedge} {-vstep / 2})
Vsourcen sourcen vcm pwl(0 0 {tpd + twake} 0 {tpd + twake + tedge} {vstep / 2})
Vresetp inn resetp {vstep / 4}
Vresetn inp resetn {-vstep / 4}
Sresetp resetp outp reset 0 reset_switch
Sresetn resetn outn reset 0 reset_switch
Vreset reset 0 pwl(0 1 {tpd + twake - tswitch} 1 {tpd + twake - tswitch / 2} 0)
.model reset_switch sw(vt=0.5 ron=10 roff=1e15)

* the waveform and the timing for benches/ota_settle.tcl
.control
set num_threads=1
save outp outn

let start = tstart
let stop_at = tstart + tamp
tran 0.02n $&stop_at 0 0.2n
let vod = v(outp) - v(outn)
wrdata settle_vod.txt vod
echo "tstart = $&start, tamp = $&tamp, tclk = $&tclk, ideal = $&ideal" > settle_setup.txt
.endc

.end
