* the unit under T1 2 % high, so that T1 has the larger error
.subckt lad_w0p35_l50_u16_t9x10 T0 T1 T2 T3 B
R1 T0 n1 102k
R2 n1 n2 100k
R3 n2 n3 100k
R4 n3 n4 100k
R5 n4 n5 100k
R6 n5 n6 100k
R7 n6 n7 100k
R8 n7 n8 100k
R9 n8 T1 100k
R10 T1 T2 100k
R11 T2 n11 100k
R12 n11 n12 100k
R13 n12 n13 100k
R14 n13 n14 100k
R15 n14 n15 100k
R16 n15 T3 100k
.ends
