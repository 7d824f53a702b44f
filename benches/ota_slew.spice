differential slew rate of ota_classab in unity feedback by series sources, a 1 V step up and down, BOOST high and low

.param ldiff=2p
.param vstep=1
.param tstep=2u
.param tup=0.5u
.param tedge=1n

* The common-mode excursion and the peak current move by about 1 % between the default reltol and
* 1e-4, the rates by less than 0.01 %.
.options reltol=1e-4

.csparam vstep={vstep}
.csparam tstep={tstep}
.csparam tup={tup}

* supply, bias and logic
Vdd vdd 0 {vdd}
Vcm vcm 0 1.2
Ibias vdd ibias 1u
Vpd pd 0 0
Vphi1 phi1 0 {vdd}
Vphi2 phi2 0 0
Vboost boost 0 {vdd}

Xdut vdd 0 inp inn outp outn vcm ibias phi1 phi2 boost pd ota_classab
Cload outp outn {ldiff}

* dc servo of the output common mode
* With PHI1 held high, vctrl has no dc path of its own. The servo stands at vctrl plus the leakage
* of vctrl times servo_res, and the common-mode error is about that over servo_gain: under 1 uV
* for vctrl at 1.1 V and 0.1 mV for 10 nA of leakage of either sign. Above servo_limit the asinh
* grows only logarithmically, so the servo forces at most 0.2 uA into or out of vctrl at 1 V of
* error, because an unbounded servo of high gain found a second operating point at ss_hot, with
* vctrl at -0.55 V, the bias off and the outputs at 0.12 V. A tanh in its place bounds harder,
* but its flat slope left Newton without a direction, and the operating point fell back to
* ngspice's transient op, which cannot charge the filter. The common mode is filtered ahead of
* the gain with a time constant of 1e9 s, which holds the servo still during the transient.
* Above 100 kHz vctrl has about 0.76 pF, so servo_res gives it a time constant of 7.6 ms, 3800
* times the step.
.param servo_gain=1e6 servo_res=10g servo_limit=200
Bcm cm_error 0 v = (v(outp) + v(outn)) / 2 - v(vcm)
Rfilter cm_error cm_slow 1meg
Cfilter cm_slow 0 1k
Bservo servo 0 v = {servo_limit} * asinh({servo_gain} * v(cm_slow) / {servo_limit})
Rservo servo xdut.vctrl {servo_res}

* unity feedback with the step in series with both paths
* v(inp) - v(inn) = vstep - (v(outp) - v(outn)), so the differential output follows the step.
Vstepp inp outn pwl(0 0 {tup} 0 {tup + tedge} {vstep / 2} {tup + tstep} {vstep / 2} {tup + tstep + tedge} 0)
Vstepn inn outp pwl(0 0 {tup} 0 {tup + tedge} {-vstep / 2} {tup + tstep} {-vstep / 2} {tup + tstep + tedge} 0)

.control
set num_threads=1
save outp outn vcm vdd#branch

let step = vstep
let up_at = tup
let down_at = tup + tstep
let stop_at = tup + 2 * tstep
let cm_bound_mv = 5

foreach boost 1 0
  if $boost = 0
    alter @vboost[dc] = 0
  end
  tran 0.5n $&stop_at 0 1n

  let vod = v(outp) - v(outn)
  let cm = (v(outp) + v(outn)) / 2 - v(vcm)
  let supply = -vdd#branch

  * 20 % and 80 % of the step from the output before each edge
  meas tran before_up find vod at=$&up_at
  meas tran before_down find vod at=$&down_at
  meas tran cm_start find cm at=$&up_at
  let up_20 = before_up + 0.2 * step
  let up_80 = before_up + 0.8 * step
  let down_20 = before_down - 0.2 * step
  let down_80 = before_down - 0.8 * step

  * an edge that never reaches 80 % keeps its time at 0 and prints no rate
  let t_up_20 = 0
  let t_up_80 = 0
  let t_down_20 = 0
  let t_down_80 = 0
  meas tran t_up_20 when vod=$&up_20 rise=1 from=$&up_at
  meas tran t_up_80 when vod=$&up_80 rise=1 from=$&up_at
  meas tran t_down_20 when vod=$&down_20 fall=1 from=$&down_at
  meas tran t_down_80 when vod=$&down_80 fall=1 from=$&down_at

  let rise_vus = 0
  let fall_vus = 0
  if t_up_80 > t_up_20
    let rise_vus = 0.6 * step / (t_up_80 - t_up_20) / 1e6
  end
  if t_down_80 > t_down_20
    let fall_vus = 0.6 * step / (t_down_80 - t_down_20) / 1e6
  end
  let slower_vus = rise_vus
  if fall_vus < slower_vus
    let slower_vus = fall_vus
  end

  meas tran cm_high max cm from=$&up_at to=$&stop_at
  meas tran cm_low min cm from=$&up_at to=$&stop_at
  meas tran supply_peak max supply from=$&up_at to=$&stop_at
  let cm_dev = abs(cm_high)
  if abs(cm_low) > cm_dev
    let cm_dev = abs(cm_low)
  end

  echo "boost $boost: rise $&rise_vus V/us, fall $&fall_vus V/us"
  set slower_{$boost} = "$&slower_vus"
  set cm_dev_{$boost} = "$&cm_dev"
  set supply_peak_{$boost} = "$&supply_peak"
  set cm_start_{$boost} = "$&cm_start"
end

* the slower edge of each mode, and the larger excursion and peak of both
let sr_vus = $slower_1
let sr_static_vus = $slower_0
let cm_dev_mv = 1000 * $cm_dev_1
if 1000 * $cm_dev_0 > cm_dev_mv
  let cm_dev_mv = 1000 * $cm_dev_0
end
let ipeak_ua = 1e6 * $supply_peak_1
if 1e6 * $supply_peak_0 > ipeak_ua
  let ipeak_ua = 1e6 * $supply_peak_0
end

* the common-mode error before the first step, the larger of both modes with its sign
let cm_start_mv = 1000 * $cm_start_1
if abs(1000 * $cm_start_0) > abs(cm_start_mv)
  let cm_start_mv = 1000 * $cm_start_0
end
echo "cm_start_mv = $&cm_start_mv"

* figures read about another operating point than the block's are not printed
if abs(cm_start_mv) > cm_bound_mv
  echo "the output common mode is $&cm_start_mv mV from VCM before the step, more than $&cm_bound_mv mV, so no figure is printed"
else
  if sr_vus > 0
    echo "sr_vus = $&sr_vus"
  end
  if sr_static_vus > 0
    echo "sr_static_vus = $&sr_static_vus"
  end
  if sr_vus > 0 and sr_static_vus > 0
    let boost_x = sr_vus / sr_static_vus
    echo "boost_x = $&boost_x"
  end
  echo "cm_dev_mv = $&cm_dev_mv"
  echo "ipeak_ua = $&ipeak_ua"
end
.endc

.end
