input offset of ota_classab in unity feedback with the CMFB clocks running, BOOST high and low

.param ldiff=2p
.param tclk=500n
.param tgap=10n
.param tedge=2n
.param tpd=2u
.param periods=10
.param windows=10

* As in the quiescent testbench, the charge that the CMFB moves each period must be integrated
* closely, so reltol is 1e-5.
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

* unity feedback
* Each output returns to the opposite input, so the inputs sit at the output common mode, which
* the CMFB holds at VCM, and the differential output is the input offset times A / (1 + A).
Vfeedbackp inp outn 0
Vfeedbackn inn outp 0

.control
set num_threads=1
save outp outn vcm

let window = periods * tclk
let stop_at = tpd + windows * window

* The transient pauses at the end of each window from the second on and goes on only while the
* 10-period means of the differential output in the last two windows differ by more than 10 uV.
foreach boost 1 0
  if $boost = 0
    alter @vboost[dc] = 0
  end
  let settled = 0
  let index = 2
  let pause_at = tpd + index * window
  delete all
  stop when time > $&pause_at
  tran 1n $&stop_at 0 10n

  while index <= windows
    let vod = v(outp) - v(outn)
    let before_start = tpd + (index - 2) * window
    let start = before_start + window
    let end = start + window
    meas tran vod_before avg vod from=$&before_start to=$&start
    meas tran vod_now avg vod from=$&start to=$&end
    if abs(vod_now - vod_before) <= 1e-5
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

  if settled > 0
    echo "boost $boost: settled in window $&settled of $&windows, $&vod_now V"
    set vos_{$boost} = "$&vod_now"
  else
    echo "boost $boost: not settled in $&windows windows of $&periods periods"
    set vos_{$boost} = "none"
  end
  set settled_{$boost} = "$&settled"
end

* the larger offset of both modes with its sign, printed only when both settled
if $settled_1 > 0 & $settled_0 > 0
  let vos_mv = 1000 * $vos_1
  if abs(1000 * $vos_0) > abs(vos_mv)
    let vos_mv = 1000 * $vos_0
  end
  echo "vos_mv = $&vos_mv"
end
.endc

.end
