differential loop gain of ota_classab in unity feedback, PHI1 held high, BOOST high and low

.param ldiff=2p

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
* Raising vctrl raises the current of the NMOS sources and pulls both outputs down. With the
* clocks held, vctrl has no dc path of its own. The servo stands at vctrl plus the leakage of vctrl
* times servo_res, and the common-mode error is about that over servo_gain: about 1 uV for vctrl
* at 1.1 V and 0.1 mV for 10 nA of leakage of either sign. Above servo_limit the asinh grows only
* logarithmically, so the servo forces at most 0.2 uA into or out of vctrl at 1 V of error,
* because an unbounded servo of high gain found a second operating point at ss_hot, with vctrl at
* -0.55 V, the bias off and the outputs at 0.12 V. A tanh in its place bounds harder, but its flat
* slope left Newton without a direction in some mismatch samples, and the operating point fell
* back to ngspice's transient op, which cannot charge the filter. The common mode is filtered
* ahead of the gain with a time constant of 1e9 s, and vctrl has about 20 pF at 10 Hz, so the
* servo's loop gain is far under 1e-3 from 1 Hz up and only the block's own common-mode loop acts
* there, closed through the CMFB capacitors with PHI1 high. The same servo holds the slew and
* noise testbenches.
.param servo_gain=1e6 servo_res=10g servo_limit=200
Bcm cm_error 0 v = (v(outp) + v(outn)) / 2 - v(vcm)
Rfilter cm_error cm_slow 1meg
Cfilter cm_slow 0 1k
Bservo servo 0 v = {servo_limit} * asinh({servo_gain} * v(cm_slow) / {servo_limit})
Rservo servo xdut.vctrl {servo_res}

* loop-gain probe in both feedback paths
* Tian's two-injection probe (Tian, Visvanathan, Hantgan and Kundert, Striving for small-signal
* stability, IEEE Circuits and Devices Magazine 17(1), 2001), in the arrangement of Frank
* Wiedmann's LoopGainProbe, applied to the differential half-circuit. Each path has a series source
* from its output to the opposite input and a current into that input. The two paths are driven
* with +1/2 and -1/2, so that only the differential loop is excited. Run 1 drives the series
* sources and run 2 the currents. With v = v(inn) - v(inp) and i = i(vprobep) - i(vproben),
* D = 2 (i1 v2 - v1 i2) + v1 + i2 and the return ratio is T = D / (1 - D), positive at low
* frequency, so that a single-pole loop has a phase margin of 180 + phase(T) = 90 degrees.
Vprobep inn outp dc 0 ac 0
Vproben inp outn dc 0 ac 0
Iprobep 0 inn dc 0 ac 0
Iproben 0 inp dc 0 ac 0

.control
set num_threads=1

let cm_bound_mv = 5

* both boost modes, each with the operating point and the two probe runs
foreach boost 1 0
  if $boost = 0
    alter @vboost[dc] = 0
  end

  op
  let cm_op = (v(outp) + v(outn)) / 2 - v(vcm)
  set cm_op_{$boost} = "$&cm_op"

  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
  alter @vprobep[acmag] = 0.5
  alter @vproben[acmag] = -0.5
  ac dec 20 1 1g
  set voltage_run = $curplot

  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 0.5
  alter @iproben[acmag] = -0.5
  ac dec 20 1 1g

  let v1 = {$voltage_run}.v(inn) - {$voltage_run}.v(inp)
  let i1 = {$voltage_run}.i(vprobep) - {$voltage_run}.i(vproben)
  let v2 = v(inn) - v(inp)
  let i2 = i(vprobep) - i(vproben)
  let d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
  let loop = d / (1 - d)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)

  * gain at 10 Hz, far above the servo's pole and below the first pole of the block
  meas ac gain_10hz_db find loop_db at=10
  * a missing crossing leaves the unity frequency at 0 and prints neither gbw nor pm
  let unity_hz = 0
  meas ac unity_hz when loop_db=0 fall=1
  let phase_unity_deg = -180
  if unity_hz > 0
    meas ac phase_unity_deg find loop_phase at=unity_hz
  end
  set gain_{$boost} = "$&gain_10hz_db"
  set unity_{$boost} = "$&unity_hz"
  set phase_{$boost} = "$&phase_unity_deg"
end

* the worse of both modes
let gain_db = $gain_1
if $gain_0 < gain_db
  let gain_db = $gain_0
end
let unity = $unity_1
if $unity_0 < unity
  let unity = $unity_0
end
let pm_deg = 180 + $phase_1
if 180 + $phase_0 < pm_deg
  let pm_deg = 180 + $phase_0
end
let gbw_mhz = unity / 1e6

* the common-mode error of the operating point, the larger of both modes with its sign
let cm_op_mv = 1000 * $cm_op_1
if abs(1000 * $cm_op_0) > abs(cm_op_mv)
  let cm_op_mv = 1000 * $cm_op_0
end
echo "cm_op_mv = $&cm_op_mv"

* figures read about another operating point than the block's are not printed
if abs(cm_op_mv) > cm_bound_mv
  echo "the output common mode is $&cm_op_mv mV from VCM at the operating point, more than $&cm_bound_mv mV, so no figure is printed"
else
  echo "gain_db = $&gain_db"
  if unity > 0
    echo "gbw_mhz = $&gbw_mhz"
    echo "pm_deg = $&pm_deg"
  end
end
.endc

.end
