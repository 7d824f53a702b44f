* stand-in for a cell of counts 1 1 2 4 8 whose largest capacitor, on the last port, is 1.02 % above the ratio of the unit counts
.subckt mim_w5_l5_c8x4x2x1x1 T1 T2 T3 T4 T5 BOT
C1 T1 BOT 50f
C2 T2 BOT 50f
C3 T3 BOT 100f
C4 T4 BOT 200f
C5 T5 BOT 404.08f
.ends mim_w5_l5_c8x4x2x1x1
