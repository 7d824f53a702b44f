# lathecells primitives

The primitives are Magic Tcl procedures that draw flat cells on the SKY130 5 V devices. Each
is placed with `lathecells::make NAME CELL PARAMS`, which checks every parameter before it
creates the cell, draws it, stores the parameters and the `gencell` properties in it, and
saves `CELL.mag` into `lathecells::outdir` (`build/mag` by default). A bad parameter is a Tcl
error that names the parameter, and no `.mag` is written. `magic::gencell` places the same
primitives from Magic's parameter dialog.

The guard ring and the common-centroid pair are drawn. The cascoded mirror, the MIM array
and the ladder are not built yet.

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
| `ring` | 0, 1 | a closed body ring, or one tap strip under the pair |

| port | net |
|---|---|
| `DA`, `DB` | drains of A and B |
| `GA`, `GB` | gates of A and B |
| `S` | common source |
| `B` | body, the p-tap ring of an nfet pair or the n-tap ring and n-well of a pfet pair |

`DA`, `DB`, `GA`, `GB` and `S` are labelled on metal3 columns to the right of the rows, and
`B` on the metal1 of the ring. Inside the pair the gates of A run on local interconnect
above each row and those of B below it, S and DA run on metal1 bars and DB on a metal2 bar.
Two rows have a tap strip between them, which joins the ring, so that no diffusion of a
wide pair lies more than 15 um from a tap. A pair with `ring 0` has its n-well, where it
needs one, and a tap strip under the rows, and is meant to be placed inside the guard ring
of a block.

## Sweep cells

`layout/primitives.tcl` builds the cells below, named from their parameters, and
`signoff/primitives.toml` signs them off. The areas are those of the run in Sign-off runs,
21 December 2026. Every cell passes the PDK's KLayout deck and Magic's full rules, and every
pair passes LVS with device sizes. The ring cells hold no device, which the LVS of `signoff`
does not accept, so `checks/ringnets.tcl` holds each ring to one net for each of its ports
and the row stays in `signoff/pending`.

| cell | point | area (um2) |
|---|---|---|
| `gr_ptap_w1_h1_r0p29` | smallest p-tap ring | 3.8 |
| `gr_ntap_w20_h8_r1` | n-tap ring 1 um wide | 241.6 |
| `gr_dnw_w4_h4_r0p29` | deep n-well ring | 64.6 |
| `dp_n_w0p42_l0p5_f2_r1` | smallest nfet pair, one row | 72.1 |
| `dp_p_w0p42_l0p5_f2_r2_open` | smallest pfet pair, two rows, no ring | 90.0 |
| `dp_p_w4_l2_f4_r2` | pfet pair of the offset testbench | 379.7 |
| `dp_n_w10_l4_f8_r2_d2` | large nfet pair, two dummies at each end | 1737.2 |

## Systematic offset of the pair

The testbench `benches/prim_dp.spice` holds the drains of `dp_p_w4_l2_f4_r2` equal with a
high-gain loop around the pair, 10 uA in each side and 50 kOhm loads, and prints the gate
voltage difference as `dp.vos_sys_uv`. It runs on the netlist extracted with wiring
resistance, without mismatch. The limit of the specification is 100 uV.

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| offset (uV) | 0.041 | 0.039 | 0.044 | 0.089 | 0.100 | 0.040 | 0.046 |

A 1 mV source in series with either gate of a pair built from kit devices reads 1000 uV
within 2 % in the tests of the testbench, which holds the scale and the sign of the loop.

## Own checks

| check | what fails |
|---|---|
| `checks/centroid.tcl` | a pair whose A and B centroids differ by more than one 5 nm grid step in x or y, taken from Magic's extraction |
| `checks/ringnets.tcl` | a ring cell with a device, a missing port, or a net that is not one of its ports |

The centroid check takes each gate's centre as Magic's corner point plus half the length
across and half the width up, which is true of the upright gates that lathecells draws.
