# OTA layout

`layout/ota_classab.tcl` places every device of `netlist/ota_classab.spice` from the lathecells
primitives into the cell `ota_classab`, with the guard rings of every group, the VDD and VSS
rings and the ports. It is built by `make layout` into `build/mag`, beside the sweep cells of the
primitives. The cell is not routed yet, so it is checked for DRC and for its input pair's ring,
and its rows stay on the schematic until the routed cell passes LVS.

## Floorplan

The floorplan runs from VDD at the top to VSS at the bottom and is symmetric about the vertical
axis of the input pair. Every differential path has its two halves in two cells that mirror each
other about the axis, or in one cell centred on it.

| group | cells | place | reason |
|---|---|---|---|
| tail, M9 and M10 | `ota_tail1`, `ota_tail2`, stacks of one level of 21 units of 2/2 um | top, centred | next to VDD, their source, and above the pair whose common source they feed |
| tail power-down switches MS5 to MS7 | `ota_tail_pd`, a unit row | under the tail, centred | MS7 sits on the tail node between its halves |
| input pair M1 and M2 | `ota_input_pair`, a common-centroid pair of 12 fingers a side of 20/0.5 um in two rows, in its n-well ring, inside the p-tap ring `ota_input_ring` | centre | on the axis, with its two rings, so that substrate noise and the NMOS groups reach it only through both rings |
| booster switches MS1 to MS4, cascodes M3 to M6, power-down pull-downs, boost switches MSB1 to MSB4 | one unit row a side for each group | beside the pair, mirrored | the small devices of each half next to the half they serve, in rings of their type |
| bottom sources M7 and M8 | `ota_bottom`, a common-centroid pair of 10 fingers of 1/2 um a side | under the pair, centred | their mismatch is an offset, so they are matched like the pair |
| push-pull bottom devices M13 and M14 | `ota_pushpull`, a pair of 2 fingers of 10/1 um a side | under M7 and M8, centred | they share the cascode sources S5 and S6 with M7 and M8 |
| bias resistors RB1, RB2, R13, R14 | ladders of res_xhigh_po units of 81.125 um, one a side | beside the split rows, mirrored | the coupled gate nodes they bias lie on the same side |
| coupling capacitors C13, C14, CC1, CC2 and the CMFB capacitors | MIM arrays, one a side | outer columns, mirrored | away from the input pair, as the architecture asks, and beside the resistors of their node |
| bias references MN0, MN1, MP0, MPP, MP1 | series stacks, NMOS left and PMOS right | outer columns under the capacitors | their currents are not differential, and large stacks fill the columns |
| small bias devices, logic and CMFB switches | unit rows | bottom band | digital edges kept farthest from the pair |

The tail is drawn as two stacks of one level, not as a pair: its 21 units a side are an odd
count, which the pair cannot take, units of another size no longer match their reference
(design review, W20), and M9 and M10 need not match each other, because only their sum reaches
the pair. The cascodes M3 to M6 are unit rows, since each has a source of its own.

Every group of NMOS devices sits in a p-tap ring and every group of PMOS devices in an n-well
ring with its n-tap, drawn by its primitive. The VDD ring lies inside the VSS ring on metal4,
and the ports INP, INN, OUTP, OUTN, VCM, IBIAS, PHI1, PHI2, BOOST and PD are metal3 pins at the
lower edge, outside the rings.

## Labels of the unrouted cell

Each port of each primitive is labelled in the top cell with the net of the flattened schematic
that it carries, where an inner net `x1/n` of the schematic is `x1_n`. A label lies on a patch
of its port's layer, no wider than the port or the layer's least width, because Magic moves a
label off a layer that the cell does not paint under it. The ring check reads the labels
`INP` and `INN` to find the input pair.

## Checks

| check | command | what fails |
|---|---|---|
| DRC | `signoff run signoff/ota.toml -D placed=build/mag/ota_classab.mag --only drc`, run first by `make signoff` | any error of the PDK's KLayout deck or Magic's full rules |
| ring check | `make check-rings-ota` | an input pair that is not enclosed by a closed tap ring of its type |
| placed devices | `tclsh checks/placed_devices.tcl`, in `make placed-caps` and the test `placed_devices-ota` | a kind of device whose total width, MIM area or resistor length differs between the schematic and the extracted placement, dummies left out |
| node capacitances | `tclsh checks/node_caps.tcl`, in `make placed-caps` | nothing fails; it prints the capacitance estimates of chosen nets in both netlists |

## Area

The placed cell is 142.62 µm by 159.71 µm, 22 777 µm², against the area stretch row's
15 000 µm² (Placement runs, 23 December 2026). Its cells alone cover about 11 000 µm²: the input
pair in its two rings 1108 µm², the MIM arrays 3156 µm², the ladders 1996 µm², the bias stacks
2306 µm² and the unit rows and pairs the rest. The symmetric columns leave empty space beside
the core below the split rows and in the bottom band, and every group has a ring of its own.
The MIM arrays draw metal3 and metal4 only, and the stacks and unit rows draw nothing above
metal1, so the capacitors could stand over the bias stacks and the unit rows, and neighbouring
rows of one type could share a ring. These were not tried in this step.

## Parasitic estimate

`make placed-caps` extracts the placed cell flat, with its top labels alone, so that nodes of one
name join as routing will join them, and compares it with the schematic. Every kind of device
agrees in total width, MIM area and resistor length, with the layout's 126 dummies and the
CMFB's two dummy switches left out. The node capacitance check prices the junctions and gates of
each net at the kit's zero-bias values. At ss_hot:

| net | junction, schematic (µm²) | junction, placed (µm²) | devices, schematic (fF) | devices, placed (fF) | wiring, placed (fF) |
|---|---|---|---|---|---|
| OUTP, OUTN | 6.09 | 6.09 | 10.1 | 10.1 | 6.0 |
| xcore_D1, xcore_D2 | 72.5 | 101.5 | 112.2 | 157.1 | 54.1 and 53.0 |
| xcore_S5 | 10.4 | 26.5 | 17.9 | 45.1 | 23.8 |
| tail | 164.0 | 94.4 | 256.1 | 261.3 | 105.5 |
| vctrl | 2.61 | 2.61 | 119.1 | 119.1 | 24.6 |

The sizing counts 50 fF of wiring on each output (`c_wire`), of which the placed cell carries
6 fF before routing, and the devices on the outputs are the schematic's. The sizing counts no
capacitance on `tail` and `vctrl` and none but the devices' own on the cascode nodes. There the
placement adds about 100 fF to each drain of the input pair, from the drains of the pair's four
dummies, the drain columns of its two rows and their bars, and about 51 fF to each bottom source.
The tail node gains 5 fF, the gates of the pair's dummies less the junctions that its stacks
share.

The ac testbench on the extracted placed netlist at ss_hot (`signoff sim` with that netlist in
place of the schematic, 30 samples) reads a gbw of 6.461 MHz against 6.616 MHz on the
schematic, a phase margin of 79.4° with 1 pF against 83.0°, and in the worst sample a gbw of
6.266 MHz against 6.496 MHz: the gbw_mc_ss_hot margin falls from 8.3 % to 4.4 % before routing.
The samples of the extracted netlist are not those of the schematic, because its devices are
others; the same run on the placement with R13 and R14 of four units read 6.298 MHz in its
worst sample. The cascode nodes, not the outputs, cost most of the gbw and the phase margin, so
the drains of the pair are the nets to keep short in the routing.
Adding the cascode nodes' 99 fF and 51 fF to the sizing's pole estimate made its search choose
no design that met the pm and iq rows together, so the estimate was not changed, and the
routed cell of step 7 is the next figure to read.
