# lathecells primitives

The primitives are Magic Tcl procedures that draw flat cells on the SKY130 5 V devices. Each
is placed with `lathecells::make NAME CELL PARAMS`, which checks every parameter before it
creates the cell, draws it, stores the parameters and the `gencell` properties in it, and
saves `CELL.mag` into `lathecells::outdir` (`build/mag` by default). A bad parameter is a Tcl
error that names the parameter, and no `.mag` is written. `magic::gencell` places the same
primitives from Magic's parameter dialog.

The primitives are the guard ring, the common-centroid pair, the cascoded mirror, the MIM
unit array, the res_xhigh_po ladder, the row of unit devices and the series stack.

## Guard ring

`guardring` draws a closed tap ring around an inner box whose lower-left corner is the
origin. Each side is a tap strip with contacts, local interconnect and metal1, and the
metal1 is continuous around the ring.

| parameter | values | meaning |
|---|---|---|
| `kind` | `ptap`, `ntap`, `dnw` | p-tap ring, n-tap ring in an n-well that covers the inner box, or deep n-well ring |
| `width`, `height` | 1 um to 500 um | inner box |
| `ring` | 0.29 um to 5 um | width of the tap ring |

| port | kind | net |
|---|---|---|
| `R` | `ptap`, `ntap` | the ring, labelled on metal1 |
| `NW` | `dnw` | the n-tap ring in the n-well that overlaps the deep n-well edge |
| `PW` | `dnw` | the p-tap ring of the isolated p-well |

The `dnw` ring keeps the n-well 0.3 um from the p-tap ring and the n-tap ring 0.86 um from
it. The n-well ring reaches 0.4 um outside the deep n-well edge and at least 1.03 um inside
it, and encloses the n-tap ring by at least 0.33 um.

## Common-centroid pair

`diffpair` draws two matched transistors A and B with shared diffusion. Gates are upright
fingers. With one row the order is ABBA repeated, and with two rows it is ABBA over BAAB, so
both centroids fall on the centre of the pair. Each end of each row carries dummy fingers
whose gate is on S and whose diffusions are on the drain at that end, so that every dummy
has its source and drain shorted. The dummies are in the netlist that `diffpair_netlist`
writes.

| parameter | values | meaning |
|---|---|---|
| `device` | `n`, `p` | nfet_g5v0d10v5 or pfet_g5v0d10v5 |
| `w` | 0.42 um to 20 um | width of one finger |
| `l` | 0.5 um to 20 um | gate length |
| `fingers` | even, 2 to 16 | fingers of each side |
| `rows` | 1, 2 | one row of 2 x `fingers`, or two rows of `fingers` |
| `dummies` | 0 to 4 | dummy fingers at each end of each row |
| `ring` | 0, 1, `dnw` | tap strips under and over the rows, a closed body ring, or for an nfet pair a deep n-well ring |

| port | net |
|---|---|
| `DA`, `DB` | drains of A and B |
| `GA`, `GB` | gates of A and B |
| `S` | common source |
| `B` | body, the p-tap ring of an nfet pair or the n-tap ring and n-well of a pfet pair, or the p-tap ring of the isolated p-well in a deep n-well ring |
| `NW` | with `ring dnw` only, the n-tap ring over the edge of the deep n-well |

`DA`, `DB`, `GA`, `GB` and `S` are labelled on metal3 columns to the right of the rows, and
`B` on the metal1 of the ring. Inside the pair the gates of A run on local interconnect
above each row and those of B below it, S and DA run on metal1 bars and DB on a metal2 bar.
Neighbouring fingers whose gate contacts share a level are joined in poly at that level and
get one contact across the run. Separate contacts 0.45 um apart leave NPC gaps that Magic
can write between 0.26 um and 0.27 um, which fails npc.2. Two rows have a tap strip between
them, which joins the ring, so that no diffusion of a wide pair lies more than 15 um from a
tap.

A pair with `ring 0` is meant to be placed inside the guard ring of a block. It is still
drawn clean on its own, so that it can be checked alone and needs nothing from the ring it
is placed in. It has its n-well, where it needs one, and a tap strip under and over its
rows, which keeps every diffusion of a row up to 20 um wide within the 15 um latch-up reach
of a tap. `B` is labelled on the lower strip, and the other strips join it through the
substrate or the n-well. A block that wants them joined in metal draws that itself.

With `ring dnw` the nfet pair sits in an isolated p-well inside the deep n-well ring that
`guardring` draws with `kind dnw`. The p-tap ring of that p-well is `B` and the n-tap ring
is the extra port `NW`. The pair's netlist has `NW` as its seventh port and no device on
it.

## Cascoded mirror

`mirror` draws a cascoded current mirror of unit devices on either 5 V device. A unit is
two mirror fingers that share their drain, under two cascode fingers that share their
source, each pair on an island of its own diffusion. The mirror islands form the lower row
and the cascode islands the upper row, each unit on one vertical centre line, and the
shared node of a unit runs from the mirror drain to the cascode source on metal2 over a tap
strip between the rows. The input branch has the same cascode as every output, so every
mirror device sees the same drain voltage, and the mirror gates are on `IN`, which is also
the drain of the input cascode.

| parameter | values | meaning |
|---|---|---|
| `device` | `n`, `p` | nfet_g5v0d10v5 or pfet_g5v0d10v5 |
| `w`, `l` | 0.42 um to 20 um, 0.5 um to 20 um | finger width and length of the mirror devices |
| `cascode_w`, `cascode_l` | 0.42 um to 20 um, 0.5 um to 20 um | finger width and length of the cascode devices |
| `ratio` | 2 to 9 integers from 1 to 16, at most 64 units in all | units of the input, then of each output, for example `{1 4 1}` |
| `dummies` | 0 to 4 | dummy units at each end of the rows |
| `ring` | 0, 1 | tap strips under and over the rows, or a closed body ring |

| port | net |
|---|---|
| `IN` | input, the mirror gates and the drain of the input cascode |
| `OUT1` ... `OUTn` | drains of the output cascodes, one for each entry of `ratio` after the first |
| `VC` | cascode gates |
| `S` | sources of the mirror devices |
| `B` | body, the ring or the lower strip, and every terminal of the dummies |

Units are placed in one row, symmetric about its centre, from the centre outwards. A branch
with an even count has its centroid on the centre. Where the total count is odd, one odd
branch takes the centre place, the input where its count is odd. The other odd branches
share the innermost places in pairs, so their centroids lie half a unit pitch from the
centre. `{1 4 1}`, for example, is placed as OUT1 OUT1 IN OUT2 OUT1 OUT1. The remaining pairs
of places go to the branches in turn.

A dummy unit has the shape of every other unit, with its gates, sources and drains on the
tap strip between the rows, so it is off in both rows and ties to `B`. The netlist lists it
as devices with every terminal on `B`. `S`, `IN`, `VC` and the outputs are labelled on
metal3 columns to the right of the rows, and `B` on the metal1 of the ring or of the lower
strip.

## MIM unit array

`mimarray` draws capacitors of cap_mim_m3_1 from equal units w by l. All units share one
bottom plate of metal3, and the top plate of each unit is contacted to metal4 over its whole
area. Each capacitor takes as many units as its count, placed around a common centroid, and
the units of all capacitors are interleaved. A ring of dummy units can surround the array.

| parameter | values | meaning |
|---|---|---|
| `w`, `l` | 1 um to 20 um on the 5 nm grid | width and length of one unit, as in the netlist |
| `counts` | a list of 1 to 8 integers, each 1 to 32, adding up to at most 64 | units of T1, T2 and so on |
| `ring` | 0, 1 | no ring, or a ring of dummy units around the array |

| port | net |
|---|---|
| `T1` ... `Tn` | top plate of each capacitor, labelled on its metal4 bar above the array |
| `BOT` | the shared bottom plate, labelled on the metal3 bar below the array |

`mimarray_netlist` writes one `sky130_fd_pr__cap_mim_m3_1` line for each unit, top plate
first, and one line from `BOT` to `BOT` for each dummy. The LVS of `signoff` drops the dummies
from both netlists as shorted devices.

The array has the fewest slots that hold all units, and of those the squarest, with at least
as many rows as columns and at most three times as many. An odd total gives an odd number of
rows and of columns, so that the array has a centre slot. The slots are paired with their
mirror image through the centre and the pairs are taken from the centre outwards. A capacitor
with an even count takes whole pairs, so its centroid falls on the centre of the array. Of the
capacitors with odd counts, the smallest takes the centre slot, and the others share the next
pairs two at a time, one unit on each side of the centre, so that their centroids lie as close
to the centre as the counts allow. A capacitor left over takes a pair with a dummy. Each
remaining pair goes to the capacitor that is furthest behind its share of the pairs taken so
far, less one pair for each of its own units beside the two slots, so that the capacitors
interleave. The spare slots that remain are outermost, and they are dummies. For counts
8 4 2 1 1 the array is four by four, and the two single units sit on the two inner slots of
one diagonal, each half a pitch from the centre in x and in y.

The top plates leave their units sideways into vertical channels. A channel lies between two
columns and serves both, and the pattern of channels is symmetric about the centre column.
In a channel each capacitor has a metal4 track. A unit reaches its track by a metal4 stub
over its own bottom plate, a via down to a metal3 jumper that passes under the other tracks,
and a via up to its track. The jumpers and every other piece of metal3 that is not the
bottom plate keep 1.34 um from the MIM layer, as the PDK's capm.11 rule requires. The metal4
bars lie 3 um above the array, and each track reaches its own bar by a metal3 riser that
passes under the bars of the other capacitors. Nothing crosses a MIM capacitor except its
own top-plate metal4. The bottom plate is a metal3 strip under each group of columns between
channels, and the strips join in the bar below the array.

The top plate of every dummy is tied to `BOT`, so a dummy holds no charge and adds no load
to any port. A dummy on a port of its own would hang its full capacitance on `BOT`, more than
the array itself for a small array in a ring. A dummy is contacted by one small contact on its
side away from the array and not over its area, because metal4 on `BOT` beside a unit adds
capacitance to that unit alone. The ring is there for the etch and polish of the units at
the edge, which extraction does not see.

Magic's extraction counts the metal4 over the MIM layer as capacitance to the bottom plate,
which adds about 6 % to every 5 um unit in proportion to the counts. The routing adds a part
that is not in proportion, which matters for small units. The table gives the error of the
ratio of the two largest capacitors of counts 8 4 2 1 1 with a ring, from the extracted
netlist at tt, in a probe outside CI. Units of 3 um and more hold the 1 % of the
specification. A pair of 1 um units in one column is off by 3.3 %. The 1 um case is kept as
a test and listed in `tests/known-misses.txt`.

| unit (um) | 1 | 2 | 3 | 4 | 5 | 10 |
|---|---|---|---|---|---|---|
| ratio error (%) | 1.33 | 0.53 | 0.30 | 0.21 | 0.16 | 0.07 |

## Resistor ladder

`ladder` draws a series string of equal res_xhigh_po units for dividers. The units stand
upright side by side at a pitch of the width plus 0.48 um, and each is a body of Magic's
`uhrpoly` with a contacted `xpc` head 2.16 um long at both ends. Metal1 joins the heads of
neighbouring units, alternately at the bottom and at the top, so that the string runs from
the bottom head of the first unit to the last unit. A p-tap ring encloses the units 0.5 um
from their heads and bodies. Each unit's substrate is the p-substrate inside the ring, so
the ring is the body port `B`. `ladder_netlist` writes one line for each unit and each
dummy with the kit's subcircuit of the width.

| parameter | values | meaning |
|---|---|---|
| `width` | 0.35, 0.69, 1.41, 2.85, 5.73 um | width of each unit, which selects `sky130_fd_pr__res_xhigh_po_0p35` to `_5p73` |
| `length` | 0.51 um to 100 um | length `l` of each unit as the model and the extraction take it, the body plus 0.08 um under each head |
| `units` | 2 to 32 | units in the string |
| `taps` | strictly increasing integers from 1 to `units` - 1, or none | positions of the taps in units from the bottom end |
| `dummies` | 0 to 4 | dummy units at each end of the row |

| port | net |
|---|---|
| `T0` | bottom end of the string, position 0 |
| `T1` ... `Tm` | one port for each entry of `taps`, in the order given |
| `Tm+1` | top end of the string, position `units` |
| `B` | the p-tap ring and the substrate of every unit, labelled on the metal1 of the ring |

For example `taps {9 10}` of 16 units gives the ports `T0 T1 T2 T3 B` at positions 0, 9,
10 and 16. Every `T` port is labelled on the metal1 that joins its heads. A dummy has both
heads joined to the ring on metal1, so each dummy is a unit with both ends and its
substrate on `B`. The netlist carries the dummies, and `B` is the net that the block holds
at its lowest supply.

The shortest unit is set by the P+ poly.1a rule, which asks for 0.35 um of `uhrpoly` in
both directions, so the body is at least 0.35 um and `l` at least 0.51 um. The PDK's own
generator allows `l` = 0.50 um, which fails Magic's full rules. Magic extracts each unit as
the subcircuit of its width with `l` equal to the drawn body plus 0.16 um, which is the
value that `ladder_netlist` writes. Magic reports "device missing 1 terminal" for each
dummy, because both heads are on one net, and connects it to `B` as intended.

Note that in Magic's SKY130 technology `xhrpoly` is res_high_po of about 320 ohm per
square, and the 2 kohm per square res_xhigh_po is `uhrpoly`. The ladder uses `uhrpoly`.

## Unit row

`units` draws a row of separate transistors of nfet_g5v0d10v5 or pfet_g5v0d10v5 for
switches, logic and single cascodes. Each unit is one device with one finger, drawn by the
kit's generator with its gate contacts at the top and at the bottom, and the units stand
0.30 um apart in diffusion on a pitch of `l` plus 0.88 um. Dummies at both ends are covered
by metal1 that ties every terminal to the body. The row sits in a tap ring of its type, or
between tap strips with `ring 0`. `units_netlist` writes one line for each unit and each
dummy.

| parameter | values | meaning |
|---|---|---|
| `device` | `n`, `p` | nfet_g5v0d10v5 or pfet_g5v0d10v5 |
| `w` | 0.42 um to 20 um on the 10 nm grid | width of each unit |
| `l` | 0.5 um to 20 um on the 10 nm grid | gate length |
| `count` | 1 to 32 | units in the row |
| `dummies` | 0 to 4 | dummy units at each end |
| `ring` | 0, 1 | tap strips under and over the row, or the tap ring of its type |

| port | net |
|---|---|
| `D1` ... `Dn` | drain of each unit, labelled on the metal1 of its left contact |
| `G1` ... `Gn` | gate of each unit, labelled on the metal1 of its upper gate contact |
| `S1` ... `Sn` | source of each unit, labelled on the metal1 of its right contact |
| `B` | the ring, or the lower tap strip with `ring 0` |

Widths and lengths lie on the 10 nm grid, because the generator centres each device on the
origin and would draw a size of an odd number of 5 nm steps 5 nm too large. The generator
prints one "Device bounding box" line for each device and once "Box tool must be present",
and after it has run Magic's `units` command can fail with an empty message, so a script
that places unit rows sets `units internal` before it makes them.

## Series stack

`stack` draws a series-parallel device for bias references: levels in series, each of fingers
in parallel, all on one gate. Each finger is an upright diffusion strip, and each level is one
gate bar across every strip, with a row of contacts and a metal1 strap between neighbouring bars
and at both ends, so that all fingers of a level share its two nodes as the schematic's devices
of one level with m equal to the fingers do. The gate bars end in poly contacts under a metal1
column right of the fingers. The dummy strips at both ends have their gates and diffusion on B,
and a tap strip crosses the array between levels wherever a diffusion would otherwise lie more
than 15 um from a tap. `stack_netlist` writes one line for each finger of each level and each
dummy.

| parameter | values | meaning |
|---|---|---|
| `device` | `n`, `p` | nfet_g5v0d10v5 or pfet_g5v0d10v5 |
| `w` | 0.42 um to 20 um | width of each finger |
| `l` | 0.5 um to 20 um | gate length |
| `series` | 1 to 16 | levels in series |
| `parallel` | 1 to 32 | fingers of each level |
| `dummies` | 0 to 4 | dummy fingers at each end of every level |
| `ring` | 0, 1 | tap strips under and over the array, or the tap ring of its type |

| port | net |
|---|---|
| `T0` | the top end, labelled on its metal1 strap |
| `T1` ... `Tn-1` | the nodes between levels, each on its strap |
| `Tn` | the bottom end |
| `G` | the gate, on the metal1 column right of the fingers |
| `B` | the ring, or the lower tap strip with `ring 0` |

The cell draws nothing on metal2 or above, so the level above may drop vias onto any port.

## Sweep cells

`layout/primitives.tcl` builds the cells below, named from their parameters, and
`signoff/primitives.toml` signs them off. The areas are those of the runs in Sign-off runs,
21 December 2026, second step, and for the unit rows and stacks of the run in Placement runs,
23 December 2026. Every cell passes the PDK's KLayout deck and Magic's full
rules, and every cell that holds a device passes LVS with device sizes and extraction. The
ring cells hold no device, which the LVS of `signoff` does not accept, so
`checks/ringnets.tcl` holds each ring to one net for each of its ports and the row stays in
`signoff/pending`. The deep n-well ring passes LVS through `dp_n_w2_l1_f2_r2_dnw`.

The four pairs named after a rule are the parameter sets of the review of the first step
that failed DRC before the repairs described under Common-centroid pair.

| cell | point | area (um2) |
|---|---|---|
| `gr_ptap_w1_h1_r0p29` | smallest p-tap ring | 3.8 |
| `gr_ntap_w20_h8_r1` | n-tap ring 1 um wide | 241.6 |
| `gr_dnw_w4_h4_r0p29` | deep n-well ring | 64.6 |
| `dp_n_w0p42_l0p5_f2_r1` | smallest nfet pair, one row | 72.1 |
| `dp_p_w0p42_l0p5_f2_r2_open` | smallest pfet pair, two rows, no ring | 97.2 |
| `dp_p_w4_l2_f4_r2` | pfet pair of the offset testbench | 379.7 |
| `dp_n_w2_l1_f2_r2_dnw` | nfet pair in a deep n-well ring | 254.9 |
| `dp_p_w14_l12p245_f14_r2` | long gates whose separate contacts failed npc.2 | 7886.0 |
| `dp_n_w16p455_l9p8_f2_r2_open` | open nfet pair whose top row failed LU.2 | 1954.3 |
| `dp_p_w13p74_l0p795_f14_r1_d3_open` | open pfet row that failed LU.3 | 837.0 |
| `dp_n_w19p525_l1p965_f14_r2_d3_open` | large open nfet pair that failed LU.2 | 2467.1 |
| `cm_n_w0p42_l0p5_cw0p42_cl0p5_m1x1` | smallest nfet mirror | 122.1 |
| `cm_p_w0p42_l0p5_cw0p42_cl0p5_m1x1_d0_open` | smallest pfet mirror, no dummies, no ring | 75.1 |
| `cm_n_w2_l2_cw2_cl1_m1x4x1` | nfet mirror with two outputs, of the ratio testbench | 595.7 |
| `cm_p_w3_l2_cw6_cl6_m1x2x3` | pfet mirror with two outputs and a wider cascode | 1978.3 |
| `cm_n_w20_l20_cw10_cl4_m2x4_d2_open` | largest nfet mirror, open | 15617.1 |
| `cm_p_w10_l4_cw20_cl0p5_m1x8_d4` | large pfet mirror, four dummies at each end | 6212.4 |
| `mim_w1_l1_c1x1_open` | smallest unit, two capacitors in one column, no ring | 58.1 |
| `mim_w1_l1_c4x2x1x1` | smallest unit with the ring | 255.2 |
| `mim_w3_l3_c2x2x1_open` | a lone odd count on the centre, four spare slots inside | 375.8 |
| `mim_w2_l6_c9x3_open` | unequal width and length, three columns | 545.5 |
| `mim_w5_l5_c8x4x2x1x1` | array of the ratio testbench | 2058.6 |
| `mim_w20_l20_c2x1` | largest unit with the ring | 7387.7 |
| `lad_w0p35_l0p51_u2_t1_d0` | shortest and narrowest unit, no dummies | 22.2 |
| `lad_w0p35_l50_u16_t9x10` | divider of the ratio testbench, one dummy at each end | 932.4 |
| `lad_w1p41_l8_u6_t1x3x5` | taps on the top joints only | 238.1 |
| `lad_w5p73_l100_u3_t1x2_d2` | widest and longest unit, two dummies at each end | 4791.7 |
| `un_n_w0p42_l0p5_c1` | smallest nfet unit | 18.8 |
| `un_p_w0p42_l0p5_c1_d0_open` | smallest pfet unit, no dummies, no ring | 6.3 |
| `un_n_w1_l0p5_c4` | four units of the OTA's switches | 38.0 |
| `un_p_w2_l1_c6_d2` | two dummies at each end | 108.1 |
| `un_n_w20_l20_c2_open` | largest nfet units, open | 1908.4 |
| `un_p_w20_l20_c2_d0` | largest pfet units, no dummies | 1014.3 |
| `un_p_w5_l0p5_c32_d4_open` | longest row, four dummies at each end, open | 456.2 |
| `st_n_w0p42_l0p5_s1_p1_d0_open` | smallest stack, one finger, no dummies, no ring | 6.1 |
| `st_p_w0p42_l0p5_s2_p2` | smallest pfet stack of two levels | 28.1 |
| `st_n_w1_l4_s8_p16` | the OTA's MN0, 8 levels of 16 fingers | 983.1 |
| `st_n_w1_l4_s8_p16_open` | the same, open | 979.6 |
| `st_p_w2_l2_s8_p8` | the OTA's MP0, 8 levels of 8 fingers | 562.1 |
| `st_p_w10p17_l10p465_s13_p28_d2_open` | random draw whose gate contacts fell between grid points | 50298 |
| `st_p_w20_l20_s3_p2_d4` | largest fingers, four dummies at each end | 13585 |
| `st_n_w0p6_l4_s16_p32_d2` | most levels and fingers | 2641.5 |

## Testbenches

Each testbench runs at the seven corners of the specification on the netlist that `signoff`
extracts, without mismatch. The figures are those of the runs in Sign-off runs, 21 December
2026, second step.

### Systematic offset of the pair

The testbench `benches/prim_dp.spice` holds the drains of `dp_p_w4_l2_f4_r2` equal with a
high-gain loop around the pair, 10 uA in each side and 50 kOhm loads, and prints the gate
voltage difference as `dp.vos_sys_uv`. It runs on the netlist extracted with wiring
resistance. The limit of the specification is 100 uV.

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| offset (uV) | 0.041 | 0.039 | 0.044 | 0.089 | 0.100 | 0.040 | 0.046 |

A 1 mV source in series with either gate of a pair built from kit devices reads 1000 uV
within 2 % in the tests of the testbench, which holds the scale and the sign of the loop.

### Ratio of the mirror

The testbench `benches/prim_cm.spice` feeds 5 uA into `IN` of `cm_n_w2_l2_cw2_cl1_m1x4x1`
and holds `VC` 0.5 V above `IN`, which keeps the mirror devices of every branch in saturation
down to an output of 1.0 V. Both outputs are swept together from 1.0 V to 2.3 V in steps of
50 mV, each through its own ammeter, and the testbench prints `cm.ratio_err_pct`, the largest
magnitude of the error of either output current against its ratio to the measured input
current. It runs on the netlist extracted with wiring resistance, because the source current
of every unit flows through the S bar. The limit of the specification is 1 %.

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| ratio error (%) | 0.123 | 0.114 | 0.149 | 0.112 | 0.146 | 0.117 | 0.152 |

The tests of the testbench run it on the mirror's own netlist, which reads 0.08 % at tt,
and on copies in which the mirror fingers of one branch are made wider or narrower. A 1 %
wider OUT1 reads 1 %, a 1 % narrower OUT2 reads 1 %, and a 1 % wider input reads 1 % on
both outputs, each within 0.15 %. With one output 2 % wide and the other 0.5 %, the
testbench reads 2.18 % whichever output is the wider. The kit's narrow-width terms give the
0.18 %.

### Ratio of the MIM array

The testbench `benches/prim_mim.spice` drives `BOT` of `mim_w5_l5_c8x4x2x1x1` with 1 V at
1 MHz and holds every top plate at AC ground at mid-supply. The current into a top plate then
gives its capacitance to `BOT` alone, without its capacitance to the substrate or to the
other top plates. That is the capacitance that a switched-capacitor circuit transfers,
because its top plates sit at the virtual ground or at driven nodes. The testbench takes the
two largest capacitances, whichever ports they are on, and prints `mim.ratio_err_pct`, the
magnitude of the error of their ratio against the ratio of their own unit counts. It runs
on the netlist extracted with wiring capacitance. The limit of the specification is 1 %.

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| ratio error (%) | 0.161 | 0.161 | 0.161 | 0.140 | 0.140 | 0.186 | 0.186 |

The PDK gives cap_mim_m3_1 an area capacitance of 2.0 fF/um2 on a unit grown by 0.15 um in
width and length, so T1 of eight 5 um units is 424.4 fF at tt. The testbench reads 448.9 fF
for T1 of Magic's extraction, 5.8 % above the PDK's figure, which is the metal4 over the MIM
layer described under MIM unit array. The tests hold the two within 10 %. They also read 0 %
on a stand-in of ideal capacitors with capacitance to the substrate and between the top
plates, and 1.02 % with the larger capacitor high on the first port, high on the last port
or low.

### Tap ratio of the ladder

The testbench `benches/prim_lad.spice` holds `T0` and `B` of `lad_w0p35_l50_u16_t9x10` at
ground and the top end at the supply, as the POR divider is used with its ring on the lowest
supply. It prints `lad.ratio_err_pct`, the larger of the two tap errors
|V(Tk)/V(top) / (position/16) - 1| in percent, from an operating point. It runs on the
netlist extracted with wiring resistance, because the head and joint resistance in series
with each unit is what the layout adds to a tap ratio besides the unit lengths, which LVS
holds. Each unit is about 369 kOhm, so the string takes 0.56 uA at 3.3 V. The limit of the
specification is 0.5 %.

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| tap error (%) | 0.039 | 0.039 | 0.039 | 0.036 | 0.036 | 0.043 | 0.043 |

The error grows with the supply and hardly with temperature, because it comes from the
substrate voltage coefficient of the res_xhigh_po model, which lowers the units near the top
end by about 0.2 % at 3.3 V. The tests of the testbench read 0 % on equal ideal units and
0.502 % with one unit 10.4 % high. They read the larger error both when the lower tap is
worse and when the upper tap is worse. The extracted string of 16 units reads 5.897 MOhm at
25 C and 0.1 V, against 5.897 MOhm from the model's sheet resistance of 2000 ohm per square,
the effective squares and the two head resistances of each unit.

## Own checks

| check | what fails |
|---|---|
| `checks/centroid.tcl` | a pair whose A and B centroids differ by more than one 5 nm grid step in x or y, taken from Magic's extraction |
| `checks/ringnets.tcl` | a ring cell with a device, a missing port, or a net that is not one of its ports |

The centroid check takes each gate's centre as Magic's corner point plus half the length
across and half the width up, which is true of the upright gates that lathecells draws.
