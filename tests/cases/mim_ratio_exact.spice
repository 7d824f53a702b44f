* stand-in for mim_w5_l5_c8x4x2x1x1 in the ratio of its unit counts, with capacitance from the top plates to the substrate and to each other, which the testbench must not count
.subckt mim_w5_l5_c8x4x2x1x1 T1 T2 T3 T4 T5 BOT
C1 T1 BOT 400f
C2 T2 BOT 200f
C3 T3 BOT 100f
C4 T4 BOT 50f
C5 T5 BOT 50f
Csub1 T1 0 40f
Csub2 T2 0 7f
Cbot BOT 0 300f
Ctop T1 T2 5f
.ends mim_w5_l5_c8x4x2x1x1
