magic
tech sky130A
magscale 1 2
timestamp 1797888760
<< mvpdiff >>
rect 0 0 400 x7
q8 lz0 |~~ 41 ffe0
#%% 0x3f 0x00 0x91
<< end >>
