magic
tech sky130A
timestamp 1797888760
<< checkpaint >>
rect -570 714 930 740
rect -630 -630 970 714
rect -570 -690 930 -630
<< mvnmos >>
rect 60 0 160 84
rect 200 0 300 84
<< mvndiff >>
rect 0 0 60 84
rect 160 0 200 84
rect 300 0 340 84
<< poly >>
rect 60 84 160 110
rect 200 84 300 110
rect 60 -60 160 0
rect 200 -60 300 0
<< labels >>
rlabel poly 60 -60 160 -30 0 GA
rlabel poly 200 -60 300 -30 0 GB
rlabel mvndiff 0 0 40 84 0 DA
rlabel mvndiff 300 0 340 84 0 DB
rlabel mvndiff 160 0 200 84 0 S
<< end >>
