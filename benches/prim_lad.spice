tap ratio error of the res_xhigh_po ladder lad_w0p35_l50_u16_t9x10

* T0 and the ring on ground, the top end on the supply
Vtop top 0 {vdd}
Xdut 0 t9 t10 top 0 lad_w0p35_l50_u16_t9x10

.control
set num_threads=1
op
let error9 = abs(v(t9) / v(top) / (9 / 16) - 1) * 100
let error10 = abs(v(t10) / v(top) / (10 / 16) - 1) * 100
if error9 > error10
  let ratio_err_pct = error9
else
  let ratio_err_pct = error10
end
echo "ratio_err_pct = $&ratio_err_pct"
.endc

.end
