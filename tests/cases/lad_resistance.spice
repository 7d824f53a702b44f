resistance of the res_xhigh_po ladder lad_w0p35_l50_u16_t9x10 between T0 and the top end

* 0.1 V keeps the voltage coefficients of the kit's model out of the figure
Vtest top 0 0.1
Xdut 0 t9 t10 top 0 lad_w0p35_l50_u16_t9x10

.control
set num_threads=1
op
let r_ohm = 0.1 / abs(i(vtest))
echo "r_ohm = $&r_ohm"
.endc

.end
