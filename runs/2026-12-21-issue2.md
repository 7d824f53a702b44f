# Sign-off runs, 21 December 2026

These runs closed the first step of the order of work. Each was `bash .ci/run` in a fresh
clone of commit 094e624 with a copy of the shared folder beside it, with CI=true.

| run | cores | HOME | make test | make signoff | whole run |
|---|---|---|---|---|---|
| 1 | 8 | an empty folder | 45 s, 166 passed, 0 failed | 10 s | 56 s |
| 2 | 2 (taskset) | unset | 38 s, 166 passed, 0 failed | 14 s | 53 s |

## Verdicts

Both runs gave the same verdict lines.

| configuration | verdict | open items |
|---|---|---|
| primitives | SIGNOFF OPEN | lvs of the three ring cells (a `tool:` row), the cm_ratio, mim_ratio and ladder_ratio rows |
| ota | SIGNOFF OPEN | the twelve binding rows, which have no testbench yet |
| por | SIGNOFF OPEN | the ten binding rows, which have no testbench yet |

In the primitives run drc, pex and lock passed for all eight sweep cells, lvs passed for
the five pairs, and both faults were caught. The ring-spacing fault failed drc of
`gr_dnw_w4_h4` on diff/tap.20, and the AABB fault made the centroid check fail
`dp_n_w0p42_l0p5_f2_r1`.

## Testbench times

| testbench | corners | time in run 2 |
|---|---|---|
| `dp` (`benches/prim_dp.spice`) | 7 | 4.7 s in all, 0.2 s to 1.4 s a corner |

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| `dp.vos_sys_uv` (uV) | 0.041 | 0.039 | 0.044 | 0.089 | 0.100 | 0.040 | 0.046 |
