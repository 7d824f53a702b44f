input-referred differential noise of ota_classab in unity feedback, clocks held low, BOOST high and low

.param ldiff=2p

* supply, bias and logic
Vdd vdd 0 {vdd}
Vcm vcm 0 1.2
Ibias vdd ibias 1u
Vpd pd 0 0
Vphi1 phi1 0 0
Vphi2 phi2 0 0
Vboost boost 0 {vdd}

Xdut vdd 0 inp inn outp outn vcm ibias phi1 phi2 boost pd ota_classab
Cload outp outn {ldiff}

* dc servo of the output common mode
* Raising vctrl raises the current of the NMOS sources and pulls both outputs down. With the
* clocks held, vctrl has no dc path of its own. The servo of the ac testbench, for the reasons
* given there: the common-mode error is about the servo's drive over servo_gain, about 1 uV for
* vctrl at 1.1 V and 0.1 mV for 10 nA of leakage, the asinh keeps the forced current under 0.2 uA
* at 1 V of error, and the filter of 1e9 s keeps the servo out of the analysis from 1 Hz up. The
* servo is noiseless.
.param servo_gain=1e6 servo_res=10g servo_limit=200
Bcm cm_error 0 v = (v(outp) + v(outn)) / 2 - v(vcm)
Rfilter cm_error cm_slow 1meg noisy=0
Cfilter cm_slow 0 1k
Bservo servo 0 v = {servo_limit} * asinh({servo_gain} * v(cm_slow) / {servo_limit})
Rservo servo xdut.vctrl {servo_res} noisy=0

* noise input in series with both feedback paths
* The halves of vin enter the two paths with opposite signs, so that v(inp) - v(inn) carries
* vin in full and the input-referred noise of the analysis is that of the block.
Vin nin 0 dc 0 ac 1
Einn inn outp nin 0 -0.5
Einp inp outn nin 0 0.5

* spectra and operating points of both modes for benches/ota_noise.tcl
* The summary of every point keeps each generator's contribution in the spectral plot, and
* sqrnoise keeps them as signed powers, so that negative contributions can be summed. The
* common-mode error of each operating point goes to a file of its own, which the script reads
* before it prints a figure.
.control
set num_threads=1
set sqrnoise
set filetype=ascii
foreach boost 1 0
  set mode = high
  if $boost = 0
    set mode = low
    alter @vboost[dc] = 0
  end
  op
  let cm_op_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
  echo "cm_op_mv = $&cm_op_mv" > cm_op_{$mode}.txt
  noise v(outp, outn) vin dec 20 1 10meg 1
  setplot previous
  write noise_boost_{$mode}.raw
end
.endc

.end
