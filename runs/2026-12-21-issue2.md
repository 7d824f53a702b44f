# Sign-off runs, 21 December 2026

These runs closed the first step of the order of work. Each was `bash .ci/run` in a fresh
clone of commit 849adf5 with a copy of the shared folder beside it, with CI=true.

| run | cores | HOME | make test | make signoff | whole run |
|---|---|---|---|---|---|
| 1 | 8 | an empty folder | 39 s, 172 passed, 0 failed | 10 s | 49 s |
| 2 | 2 (taskset) | unset | 38 s, 172 passed, 0 failed | 16 s | 55 s |

## Verdicts

Both runs gave the same verdict lines.

| configuration | verdict | open items |
|---|---|---|
| primitives | SIGNOFF OPEN | lvs of the three ring cells (a `tool:` row), the cm_ratio, mim_ratio and ladder_ratio rows |
| ota | SIGNOFF OPEN | the twelve binding rows, which have no testbench yet |
| por | SIGNOFF OPEN | the ten binding rows, which have no testbench yet |

In the primitives run drc, pex and lock passed for all seven sweep cells, lvs passed for
the four pairs, and both faults were caught. The ring-spacing fault failed drc of
`gr_dnw_w4_h4_r0p29`, and the AABB fault made the centroid check fail
`dp_n_w0p42_l0p5_f2_r1`.

## Testbench times

| testbench | corners | time in run 1 | time in run 2 |
|---|---|---|---|
| `dp` (`benches/prim_dp.spice`) | 7 | 1.8 s in all | 4.1 s in all, 0.2 s to 1.1 s a corner |

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| `dp.vos_sys_uv` (uV) | 0.041 | 0.039 | 0.044 | 0.089 | 0.100 | 0.040 | 0.046 |

## Cells at the parameter limits

Fourteen cells outside the sweep were placed once, outside CI, with parameters at or near
the limits of both primitives. They were pairs with W = 20 um, L = 20 um, 16 fingers a side
in one and two rows, four dummies, and no ring, and rings of 1 um and 500 um inner sides,
5 um ring width and a 100 um deep n-well ring. Magic's full rules on the first placement
found four faults, which are now mended.

- Tap strips of 0.29 um drew no contacts where the strip height came out a rounding error
  under the contact width.
- Rings with an inner side of 0.5 um drew no contacts, so the inner side now starts at 1 um.
- The deep n-well ring put n-tap rings wider than 0.29 um outside their n-well.
- Two rows of wide fingers left diffusion more than 15 um from a tap (LU.3), which a tap
  strip between the rows now prevents.

After the mending, `signoff run --only drc,lvs` on a temporary configuration of the same
fourteen cells passed drc for all of them and lvs for the eight pairs.
