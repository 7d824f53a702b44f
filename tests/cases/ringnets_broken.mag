magic
tech sky130A
timestamp 1797888792
<< checkpaint >>
rect -692 -692 1092 1092
<< nwell >>
rect -62 338 462 462
rect -62 -62 462 62
<< mvnsubdiff >>
rect -29 423 429 429
rect -29 406 20 423
rect 380 406 429 423
rect -29 400 429 406
rect -29 -6 429 0
rect -29 -23 20 -6
rect 380 -23 429 -6
rect -29 -29 429 -23
<< mvnsubdiffcont >>
rect 20 406 380 423
rect 20 -23 380 -6
<< locali >>
rect 12 406 20 423
rect 380 406 388 423
rect 12 -23 20 -6
rect 380 -23 388 -6
<< viali >>
rect 20 406 380 423
rect 20 -23 380 -6
<< metal1 >>
rect -29 423 429 429
rect -29 406 20 423
rect 380 406 429 423
rect -29 400 429 406
rect -29 -6 429 0
rect -29 -23 20 -6
rect 380 -23 429 -6
rect -29 -29 429 -23
<< labels >>
rlabel metal1 200 400 200 429 0 R
port 1 nsew
<< end >>
