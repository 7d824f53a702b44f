output current of the cascoded mirror cm_n_w2_l2_cw2_cl1_m1x4x1 against its set ratio, outputs from 1.0 V to 2.3 V

.param iunit=5u

* supply, input current and cascode bias
* The cascode gate sits 0.5 V above the mirror gate, which keeps the mirror devices of every
* branch in saturation down to an output of 1.0 V at every corner.
Vdd vdd 0 {vdd}
Iin vdd feed {iunit}
Vin feed in 0
Ebias vc shift in 0 1
Vshift shift 0 0.5

* outputs swept together, each through its own ammeter
Vsweep out 0 1.0
Vout1 out1 out 0
Vout2 out2 out 0

Xdut in out1 out2 vc 0 0 cm_n_w2_l2_cw2_cl1_m1x4x1

.control
set num_threads=1
dc Vsweep 1.0 2.3 0.05
* the input current enters its ammeter at the positive node and each output current at the negative node
let error1 = abs(-i(Vout1) / (4 * i(Vin)) - 1) * 100
let error2 = abs(-i(Vout2) / (1 * i(Vin)) - 1) * 100
let worst = vecmax(error1)
if vecmax(error2) > worst
  let worst = vecmax(error2)
end
echo "ratio_err_pct = $&worst"
.endc

.end
