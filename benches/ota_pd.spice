power-down leakage and wake-up of ota_classab with the CMFB clocks running, BOOST high and low

.param ldiff=2p
.param tclk=500n
.param tgap=10n
.param tedge=2n
.param tpd=4u
.param periods=80
.param feedback=0.1
.param tdrift=20u

.options reltol=1e-5

.csparam tclk={tclk}
.csparam tpd={tpd}
.csparam periods={periods}
.csparam tdrift={tdrift}

* supply, bias and logic
* PD is high for tpd and then falls. The IBIAS source stops with PD, as the bias generator of the
* interface powers down with it. The clocks run from the start.
Vdd vdd 0 {vdd}
Vcm vcm 0 1.2
Ibias vdd ibias pwl(0 0 {tpd} 0 {tpd + tedge} 1u)
Vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd + tedge} 0)
* In the run with BOOST high both clocks stop after the last period, at a time when both are
* low, and the run goes on for tdrift with PD low (design review U4).
Vphi1r phi1r 0 pulse(0 {vdd} {tgap} {tedge} {tedge} {tclk / 2 - 2 * tgap - 2 * tedge} {tclk})
Vphi2r phi2r 0 pulse(0 {vdd} {tclk / 2 + tgap} {tedge} {tedge} {tclk / 2 - 2 * tgap - 2 * tedge} {tclk})
Vrun run 0 pwl(0 1 {tpd + periods * tclk} 1 {tpd + periods * tclk + tedge} 0)
Bphi1 phi1 0 v = v(phi1r) * v(run)
Bphi2 phi2 0 v = v(phi2r) * v(run)
Vboost boost 0 {vdd}

Xdut vdd 0 inp inn outp outn vcm ibias phi1 phi2 boost pd ota_classab
Cload outp outn {ldiff}

* slow differential feedback, as in the quiescent testbench
Binp inp 0 v = v(vcm) - {feedback} * (v(outp) - v(outn)) / 2
Binn inn 0 v = v(vcm) + {feedback} * (v(outp) - v(outn)) / 2

.control
set num_threads=1
save outp outn vcm vdd#branch

let stop_at = tpd + periods * tclk
let leak_from = tpd - 4 * tclk
let last_from = stop_at - 10 * tclk
let before_from = stop_at - 20 * tclk

* The current and the output common mode are read as means over whole clock periods, because at
* a clock edge the current reaches hundreds of microamps and the common mode leaves VCM by about
* 0.5 V for a few nanoseconds. The wake ends with the last period whose mean current is more than
* 10 % from the quiescent mean of the last 10 periods or whose mean common mode lies more than
* 50 mV from VCM. A wake that still runs in the last 10 periods, or whose mean
* current there differs from that of the 10 periods before by more than 0.5 %, is not complete.
foreach boost 1 0
  if $boost = 0
    alter @vboost[dc] = 0
  end
  if $boost = 1
    let tran_to = stop_at + tdrift + tclk / 10
  else
    let tran_to = stop_at
  end
  tran 1n $&tran_to 0 10n
  let supply = -vdd#branch
  let cm = (v(outp) + v(outn)) / 2 - v(vcm)
  meas tran leak avg supply from=$&leak_from to=$&tpd
  meas tran quiescent avg supply from=$&last_from to=$&stop_at
  meas tran quiescent_before avg supply from=$&before_from to=$&last_from

  let index = 0
  let last_bad = -1
  while index < periods
    let start = tpd + index * tclk
    let end = start + tclk
    meas tran mean avg supply from=$&start to=$&end
    meas tran excursion avg cm from=$&start to=$&end
    if abs(mean - quiescent) > 0.1 * quiescent | abs(excursion) > 0.05
      let last_bad = index
    end
    let index = index + 1
  end

  let wake = (last_bad + 1) * tclk
  * information (U4): the common mode tdrift after the clocks stopped, less its mean over the
  * last clock period before they stopped
  if $boost = 1
    let drift_end = stop_at + tdrift
    let period_from = stop_at - tclk
    meas tran cm_stop avg cm from=$&period_from to=$&stop_at
    meas tran cm_end find cm at=$&drift_end
    let drift_mv = 1e3 * (cm_end - cm_stop)
    set cm_drift = "$&drift_mv"
  end
  set leak_{$boost} = "$&leak"
  if last_bad < periods - 10 & abs(quiescent - quiescent_before) <= 0.005 * quiescent
    echo "boost $boost: leakage $&leak A, quiescent $&quiescent A, awake after $&wake s"
    set wake_{$boost} = "$&wake"
  else
    echo "boost $boost: leakage $&leak A, quiescent $&quiescent A, not awake within $&periods periods"
    set wake_{$boost} = -1
  end
end

* the worse of both modes
let ileak_na = 1e9 * $leak_1
if 1e9 * $leak_0 > ileak_na
  let ileak_na = 1e9 * $leak_0
end
echo "ileak_na = $&ileak_na"
let cm_drift_mv = $cm_drift
echo "cm_drift_mv = $&cm_drift_mv"
if $wake_1 >= 0 & $wake_0 >= 0
  let twake_us = 1e6 * $wake_1
  if 1e6 * $wake_0 > twake_us
    let twake_us = 1e6 * $wake_0
  end
  echo "twake_us = $&twake_us"
end
.endc

.end
