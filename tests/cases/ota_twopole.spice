* two-pole behavioural stand-in for ota_classab, whose first stage and input noise depend on BOOST
*
* hand figures in benches/ota_ac.spice, ldiff = 2 pF
* A0 = gm1 r1 gm2 r2 = 0.8 mS * 10 kOhm * 50 uS * 3 MOhm = 1200 (61.584 dB) with BOOST high
*    and 0.5 mS * 10 kOhm * 50 uS * 3 MOhm = 750 (57.501 dB) with BOOST low
* f1 = 1 / (2 pi r1 c1) = 1 / (2 pi * 10 kOhm * 0.6 pF) = 26.526 MHz
* f2 = 1 / (2 pi r2 (cout + cin + 2 ldiff)) = 1 / (2 pi * 3 MOhm * 5 pF) = 10.610 kHz, where cin is
*    the input that each output drives in unity feedback and 2 ldiff the load of the half-circuit
* the gain at 10 Hz is A0 within 1e-5 dB
* the unity frequency f solves (1 + f^2 / f1^2) (1 + f^2 / f2^2) = A0^2,
*    11.657 MHz with BOOST high and 7.646 MHz with BOOST low
* pm = 180 - atan(f / f1) - atan(f / f2) = 180 - 23.723 - 89.948 = 66.329 deg with BOOST high
*    and 180 - 16.080 - 89.920 = 73.999 deg with BOOST low
* worse of both modes: 57.501 dB, 7.646 MHz, 66.329 deg
*
* hand figures in benches/ota_noise.spice, 27 C, 4 k T = 1.6576e-20 J
* Each mode adds the voltage of its own generator resistor to the input difference. The resistor
* carries inoise and has the thermal noise 4 k T rnoise and the 1/f noise kf inoise^2 rnoise^2 / f.
* white 4 k T rnoise = 1.6576e-16 V^2/Hz (12.875 nV/rtHz) with BOOST high, 2.4864e-16 (15.768) with BOOST low
* 1/f at 100 kHz = 1e-13 * (100 uA)^2 * (10 kOhm)^2 / 100 kHz = 1.0000e-18 V^2/Hz with BOOST high
*    and 1e-13 * (150 uA)^2 * (15 kOhm)^2 / 100 kHz = 5.0625e-18 with BOOST low,
*    so 12.914 and 15.928 nV/rtHz at 100 kHz
* corner kf inoise^2 rnoise / (4 k T) = 603.3 Hz with BOOST high and 2036.1 Hz with BOOST low
* worse of both modes: 15.928 nV/rtHz, 2.036 kHz
*
* hand figures of the servo in benches/ota_ac.spice and benches/ota_noise.spice
* The output common mode is VCM + kcm (v0 - vctrl), and ileak_high with BOOST high and ileak_low
* with BOOST low flows out of vctrl to ground, which has no other dc path. The servo then stands
* at vctrl + ileak servo_res, and the error e of the operating point solves
* e = (servo_limit / servo_gain) sinh((v0 - e / kcm + ileak servo_res) / servo_limit).
* With servo_gain 1e6, servo_res 10 GOhm and servo_limit 200 V:
* kcm 1, v0 1.15 V: ileak 0 gives 1.15 uV, 15 nA 0.16595 mV and -15 nA -0.16298 mV
* kcm 1e-3, v0 0.9 V: ileak 78.2 nA gives 4.8893 mV and 79.1 nA 5.1089 mV, -78.4 nA -4.8941 mV
*    and -79.3 nA -5.1139 mV
.subckt ota_classab VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 BOOST PD
.param gm1_high=0.8m gm1_low=0.5m
.param rnoise_high=10k inoise_high=100u rnoise_low=15k inoise_low=150u
.param r1=10k c1=0.6p gm2=50u r2=3meg cout=0.5p cin=0.5p
.param ileak_high=0 ileak_low=0 kcm=1 v0=1.15
.model flicker r (kf=1e-13 af=2)

* mode, 1 with BOOST high
Bmode mode 0 v = u(v(boost, vss) - v(vdd, vss) / 2)

* input noise generators
Ihigh 0 nhigh {inoise_high}
Rhigh nhigh 0 flicker r={rnoise_high}
Ilow 0 nlow {inoise_low}
Rlow nlow 0 flicker r={rnoise_low}

* first stage, pole f1
Cinp inp 0 {cin}
Cinn inn 0 {cin}
Bsense vid 0 v = v(inp, inn) + v(mode) * (v(nhigh) - inoise_high * rnoise_high)
+ + (1 - v(mode)) * (v(nlow) - inoise_low * rnoise_low)
Bfirstp 0 firstp i = (gm1_high * v(mode) + gm1_low * (1 - v(mode))) * v(vid) / 2
Bfirstn 0 firstn i = -(gm1_high * v(mode) + gm1_low * (1 - v(mode))) * v(vid) / 2
R1p firstp 0 {r1} noisy=0
R1n firstn 0 {r1} noisy=0
C1p firstp 0 {c1}
C1n firstn 0 {c1}

* output stage, pole f2
* Raising vctrl pulls both outputs down, as the NMOS sources of the block do.
Bmiddle middle 0 v = v(vcm) + kcm * (v0 - v(vctrl))
Goutp 0 outp firstp 0 {gm2}
Goutn 0 outn firstn 0 {gm2}
R2p outp middle {r2} noisy=0
R2n outn middle {r2} noisy=0
Coutp outp 0 {cout}
Coutn outn 0 {cout}
Cvctrl vctrl 0 1p
Bleak vctrl 0 i = ileak_high * v(mode) + ileak_low * (1 - v(mode))
.ends
