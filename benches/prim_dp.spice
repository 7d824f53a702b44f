systematic input offset of the common-centroid PMOS pair dp_p_w4_l2_f4_r2

.param vcm=1.0

* supply and bias
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Itail vdd s 20u

* pair and loads
Xdut da db ga gb s vdd dp_p_w4_l2_f4_r2
Rloada da 0 50k
Rloadb db 0 50k

* balancing loop
* Raising GA lowers the current of side A, so a high V(da) drives vx up.
Eloop vx 0 da db 1e6
Egatea ga cm vx 0 0.5
Egateb gb cm vx 0 -0.5

.control
set num_threads=1
op
let vos_sys_uv = abs(v(ga) - v(gb)) * 1e6
echo "vos_sys_uv = $&vos_sys_uv"
.endc

.end
