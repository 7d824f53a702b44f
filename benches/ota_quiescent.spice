quiescent supply current and output common mode of ota_classab with the CMFB clocks running, BOOST high and low

.param ldiff=2p
.param tclk=500n
.param tgap=10n
.param tedge=2n
.param tpd=2u
.param periods=10
.param windows=10
.param feedback=0.1

* The charge that the CMFB moves each period must be integrated closely. At the default reltol of
* 1e-3 the output common mode of one sample at ff_hot read 14 mV to 23 mV, depending on the time
* step, against 44.6 mV at 1e-5 and 1e-6, and 1e-4 read 46.3 mV (Clocked testbench runs,
* 22 December 2026).
.options reltol=1e-5

.csparam tclk={tclk}
.csparam tpd={tpd}
.csparam periods={periods}
.csparam windows={windows}

* supply, bias and logic
* PD is high for tpd and then falls. The clocks run from the start, because PD gates them inside
* the block.
Vdd vdd 0 {vdd}
Vcm vcm 0 1.2
Ibias vdd ibias 1u
Vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd + tedge} 0)
Vphi1 phi1 0 pulse(0 {vdd} {tgap} {tedge} {tedge} {tclk / 2 - 2 * tgap - 2 * tedge} {tclk})
Vphi2 phi2 0 pulse(0 {vdd} {tclk / 2 + tgap} {tedge} {tedge} {tclk / 2 - 2 * tgap - 2 * tedge} {tclk})
Vboost boost 0 {vdd}

Xdut vdd 0 inp inn outp outn vcm ibias phi1 phi2 boost pd ota_classab
Cload outp outn {ldiff}

* slow differential feedback
* The inputs sit at VCM, apart by a tenth of the differential output, which holds OUTP near OUTN
* so that a sample's offset times the gain cannot clamp an output at a rail. A tenth of unity
* feedback keeps the loop well under the clock frequency, and leaves ten times the offset between
* the outputs, which must stay under 0.2 V for the figures to be printed.
Binp inp 0 v = v(vcm) - {feedback} * (v(outp) - v(outn)) / 2
Binn inn 0 v = v(vcm) + {feedback} * (v(outp) - v(outn)) / 2

.control
set num_threads=1
save outp outn vcm vdd#branch

let window = periods * tclk
let balance = 0.2
let stop_at = tpd + windows * window

* The transient pauses at the end of each window from the second on and goes on only while the
* last two windows disagree, so a run is as long as its settling.
foreach boost 1 0
  if $boost = 0
    alter @vboost[dc] = 0
  end
  let settled = 0
  let clamped = 0
  let index = 2
  let pause_at = tpd + index * window
  delete all
  stop when time > $&pause_at
  tran 1n $&stop_at 0 10n

  while index <= windows
    let cm = (v(outp) + v(outn)) / 2 - v(vcm)
    let supply = -vdd#branch
    let before_start = tpd + (index - 2) * window
    let start = before_start + window
    let end = start + window
    meas tran current_before avg supply from=$&before_start to=$&start
    meas tran cm_before avg cm from=$&before_start to=$&start
    meas tran current_now avg supply from=$&start to=$&end
    meas tran cm_now avg cm from=$&start to=$&end
    if abs(current_now - current_before) <= 0.005 * abs(current_now) & abs(cm_now - cm_before) <= 1e-3
      let settled = index
      break
    end
    let index = index + 1
    delete all
    if index <= windows
      let pause_at = tpd + index * window
      stop when time > $&pause_at
      resume
    end
  end

  * outputs held apart by more than the offset can explain are taken as clamped, not settled
  if settled > 0
    let vod = v(outp) - v(outn)
    meas tran vod_now avg vod from=$&start to=$&end
    if abs(vod_now) > balance
      echo "boost $boost: outputs $&vod_now V apart in window $&settled, more than $&balance V"
      let settled = 0
      let clamped = 1
    end
  end

  if settled > 0
    echo "boost $boost: settled in window $&settled of $&windows, $&current_now A, $&cm_now V from VCM"
    set current_{$boost} = "$&current_now"
    set cm_{$boost} = "$&cm_now"
  else
    if clamped = 0
      echo "boost $boost: not settled in $&windows windows of $&periods periods"
    end
    set current_{$boost} = 0
    set cm_{$boost} = 0
  end
  set settled_{$boost} = "$&settled"
end

* the worse of both modes, printed only when both settled with balanced outputs
if $settled_1 > 0 & $settled_0 > 0
  let iq_ua = 1e6 * $current_1
  if 1e6 * $current_0 > iq_ua
    let iq_ua = 1e6 * $current_0
  end
  let vocm_err_mv = 1000 * abs($cm_1)
  if 1000 * abs($cm_0) > vocm_err_mv
    let vocm_err_mv = 1000 * abs($cm_0)
  end
  echo "iq_ua = $&iq_ua"
  echo "vocm_err_mv = $&vocm_err_mv"
end
.endc

.end
