ratio of the two largest capacitors of the MIM unit array mim_w5_l5_c8x4x2x1x1

* The bottom plate is driven and every top plate is held at AC ground, so the current into a
* top plate is its capacitance to the bottom plate alone, without its capacitance to the
* substrate or to the other top plates. The top plates sit at mid-supply, as at the virtual
* ground of the OTA.
Vbot bot 0 dc 0 ac 1
Vcm cm 0 {vdd / 2}
Vt1 t1 cm 0
Vt2 t2 cm 0
Vt3 t3 cm 0
Vt4 t4 cm 0
Vt5 t5 cm 0
Xdut t1 t2 t3 t4 t5 bot mim_w5_l5_c8x4x2x1x1

.control
set num_threads=1
ac lin 1 1meg 1meg

* unit counts of T1 to T5, after a placeholder at index 0
compose counts values 0 8 4 2 1 1

* the two largest capacitances, whichever ports they are on, and their counts
let big = 0
let next = 0
let nbig = 0
let nnext = 0
foreach port 1 2 3 4 5
  let c = abs(imag(i(vt$port))) / (2 * pi * 1e6)
  let n = counts[$port]
  if c > big
    let next = big
    let nnext = nbig
    let big = c
    let nbig = n
  else
    if c > next
      let next = c
      let nnext = n
    end
  end
end

let ratio_err_pct = abs((big / next) / (nbig / nnext) - 1) * 100
let c_big_ff = big * 1e15
let c_next_ff = next * 1e15
echo "ratio_err_pct = $&ratio_err_pct"
echo "c_big_ff = $&c_big_ff"
echo "c_next_ff = $&c_next_ff"
.endc

.end
