# Sign-off runs, 21 December 2026, second step

These runs closed the second step of the order of work, the cascoded mirror, the MIM unit
array and the res_xhigh_po ladder with the repairs of the review of the first step. Each was
`bash .ci/run` in a fresh clone of commit 732be9f with a copy of the shared folder beside
it, with CI=true. The two runs ran one after the other.

| run | cores | HOME | make test | make signoff | whole run |
|---|---|---|---|---|---|
| 1 | 8 | an empty folder | 87 s, 397 passed, 0 failed, 1 listed miss | 23 s | 111 s |
| 2 | 2 (taskset) | unset | 91 s, 397 passed, 0 failed, 1 listed miss | 35 s | 127 s |

The listed miss is the ratio of a MIM array of 1 um units, described in the reference page
of the primitives under MIM unit array. Two earlier runs of commit 342371f, before the
drawing procedures that the pair and the mirror share were made one, gave the same verdicts,
figures and areas.

## Verdicts

Both runs gave the same verdict lines and the same figures.

| configuration | verdict | open items |
|---|---|---|
| primitives | SIGNOFF OPEN | lvs of the three ring cells (a `tool:` row) |
| ota | SIGNOFF OPEN | the twelve binding rows, which have no testbench yet |
| por | SIGNOFF OPEN | the ten binding rows, which have no testbench yet |

In the primitives run lock, drc, pex and spec passed for all 27 sweep cells, lvs passed for
the 24 cells that hold a device, and the three faults were caught. The ring-spacing fault
failed drc of `dp_n_w2_l1_f2_r2_dnw` (nwell.5a), the AABB fault made the centroid check
fail `dp_n_w0p42_l0p5_f2_r1`, and the mirror placement fault failed the cm_ratio row at
83.3 % at every corner.

## Testbench figures

| figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|---|---|
| `dp.vos_sys_uv` (uV) | 0.041 | 0.039 | 0.044 | 0.089 | 0.100 | 0.040 | 0.046 | 100 |
| `cm.ratio_err_pct` (%) | 0.123 | 0.114 | 0.149 | 0.112 | 0.146 | 0.117 | 0.152 | 1 |
| `mim.ratio_err_pct` (%) | 0.161 | 0.161 | 0.161 | 0.140 | 0.140 | 0.186 | 0.186 | 1 |
| `lad.ratio_err_pct` (%) | 0.039 | 0.039 | 0.039 | 0.036 | 0.036 | 0.043 | 0.043 | 0.5 |

## Testbench times

| testbench | corners | time in run 1 | time in run 2 |
|---|---|---|---|
| `dp` (`benches/prim_dp.spice`) | 7 | 2.3 s in all | 3.0 s in all |
| `cm` (`benches/prim_cm.spice`) | 7 | 6.4 s in all | 23.9 s in all, 0.3 s to 8.4 s a corner |
| `mim` (`benches/prim_mim.spice`) | 7 | 1.0 s in all | 0.7 s in all |
| `lad` (`benches/prim_lad.spice`) | 7 | 1.5 s in all | 0.8 s in all |

## Random draws outside CI

Each draw placed legal parameters with `lathecells::make` and ran them through
`signoff run --only drc,lvs` on a temporary configuration that is not committed. The MIM
draws also ran pex.

| primitive | seeds | cells | failed before repair | failed after |
|---|---|---|---|---|
| `diffpair` | 4401, 4402 | 16, 24 | none after the repairs of this step | none |
| `mirror` | 5501 | 16 | none | none |
| `mimarray` | 1221, 77 | 16, 40 | none | none |
| `ladder` | 2612, 7 | 16, 16 | none | none |

Seeds 4402 and 5501 ran again on commit 732be9f, after the shared drawing procedures, and
passed drc and lvs on every cell.

The diffpair draws reached widths and lengths of 0.42 um and 20 um, 16 fingers a side, four
dummies and all three ring kinds. The four parameter sets of the review of the first step
failed drc before the repairs (npc.2 and Magic's LU.2 and LU.3) and are now sweep cells.
One trial of the ladder at a length of 0.50 um failed Magic's P+ poly.1a before the check
existed, which set the shortest unit at 0.51 um.
