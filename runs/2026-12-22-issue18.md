# Servo repair runs, 22 December 2026

These runs repaired the servo that holds the output common mode in the slew, ac and noise
testbenches (design review, V1 and W12). The sign-off figures come from `signoff run
signoff/ota.toml` on the schematic netlist of commit 1d0189a with the repaired testbenches, run
on eight cores; the netlist is unchanged.

## The servo

Each of the three testbenches filters the output common mode less VCM with a time constant of
1e9 s, multiplies it by 1e6, compresses it with an asinh above 200 V and drives `vctrl` through
10 GΩ. The error it leaves is (200 V / 1e6) sinh((vctrl + I·10 GΩ) / 200 V) for a leakage I out
of `vctrl`: 1 µV for `vctrl` itself and 0.105 mV for 10 nA. The slew testbench prints
`cm_start_mv` before the first step, the ac and noise testbenches print `cm_op_mv` at the
operating point, each the larger of both BOOST modes with its sign, and none prints a row figure
past 5 mV.

| servo | where | common-mode error before the step or at the operating point |
|---|---|---|
| gain 1e3 through 1 TΩ (slew, before) | ff_hot | 476 mV (design review, V1) |
| gain 1e5 through 1 GΩ, unbounded (slew, trial) | ss_hot | a second operating point, outputs at 0.12 V |
| gain 1e6, tanh at 200 V, through 10 GΩ (trial) | all corners | at most 0.068 mV; over 30 samples at ff_hot at most 0.070 mV |
| the same (ac, trial) | samples 16 and 22 at tt, 26 at tt_cold | transient op, 1557 mV in sample 16 with BOOST low, no figure printed |
| gain 1e6, asinh above 200 V, through 10 GΩ (kept) | every run of the sign-off | at most 0.0057 mV (ff_hot), no transient op in 185 runs |

With 10 nA added on `vctrl` by a scratch copy of each deck, the kept servo read:

| testbench | corner | +10 nA | −10 nA | hand figure, +10 nA |
|---|---|---|---|---|
| slew | ss_hot | 0.107 mV | −0.101 mV | |
| slew | ff_hot | 0.111 mV | −0.098 mV | 0.1107 mV with vctrl at 1.0 V and 475 pA of the block's own leakage |
| slew | tt_cold | 0.106 mV | −0.103 mV | |
| ac | ss_hot, ff_hot, tt_cold | 0.107, 0.111, 0.106 mV | −0.101, −0.098, −0.103 mV | |
| noise | ss_hot, ff_hot, tt_cold | 0.107, 0.110, 0.105 mV | −0.102, −0.098, −0.103 mV | |

The slew, ac and noise figures moved by less than 0.2 % with the leakage. The ac figures of the
kept servo at the seven corners agree with those of the servo of 1 TΩ and gain 1e6 within
0.02 %, except the GBW at tt_cold, 9.469 MHz against 9.450 MHz (0.2 %), which moved by the
same amount between two runs with ±10 nA, and is within the tolerance of the operating point at
ngspice's default reltol. The ac mismatch figures at tt (gain_mc 65.83 dB in sample 21, gbw_mc
6.455 MHz in sample 2, pm_mc 82.03° in sample 3) and gbw_mc_ss_hot (5.280 MHz in sample 2)
equal those of the earlier servo in Clocked testbench runs, 22 December 2026.

## Sign-off of the schematic

`signoff run signoff/ota.toml` took 342 s on eight cores. Every figure of the ac, noise and
quiescent testbenches equals the record of 22 December 2026. The slew figures moved, because
the common mode now sits at VCM before the step:

| corner | slew (V/µs) | static slew (V/µs) | boost | common-mode excursion (mV) | peak current (µA) | before: slew, boost, excursion |
|---|---|---|---|---|---|---|
| tt | 5.813 | 5.473 | 1.062 | 225.2 | 34.20 | 5.810, 1.062, 238.8 |
| tt_cold | 5.973 | 5.443 | 1.097 | 241.1 | 36.88 | 5.971, 1.097, 254.0 |
| tt_hot | 5.682 | 5.497 | 1.034 | 208.1 | 32.53 | 5.611, 1.034, 463.4 |
| ss_cold | 5.982 | 5.326 | 1.123 | 156.8 | 33.22 | 5.978, 1.123, 169.9 |
| ss_hot | 5.614 | 5.390 | 1.042 | 190.7 | 32.29 | 5.556, 1.042, 350.9 |
| ff_cold | 5.996 | 5.546 | 1.081 | 249.8 | 35.98 | 5.993, 1.081, 262.2 |
| ff_hot | 5.729 | 5.590 | 1.025 | 216.0 | 32.88 | 5.619, 1.025, 690.1 |

slew_mc_ss_hot reads 4.653 V/µs in sample 2, 30 samples from 4.653 V/µs to 6.208 V/µs, all under
10 V/µs (before: 4.598 V/µs). Over the 30 samples at ss_hot the boost lies between 1.030 and
1.065 and the excursion between 180 mV and 207 mV; at ff_hot (30 samples, seed 1, outside the
sign-off) the slew lies between 5.17 V/µs and 6.25 V/µs and the excursion between 206 mV and
227 mV. The slew, boost and slew_mc_ss_hot rows stay missed (design review, B1).

## Times

| run | time |
|---|---|
| `signoff run signoff/ota.toml`, eight cores | 342 s |
| slew testbench, 30 samples at ss_hot, four cores | 51 s |
| slew testbench, 30 samples at ff_hot, three cores | 61 s |
| ac testbench, one corner with 30 samples and both loads, three cores | about 90 s |

The testbench runs of that sign-off, added over their runs on one core each, with up to eight
runs at once on eight cores and other work on the machine (`tclsh runs/times.tcl ota`):

| testbench | runs | time |
|---|---|---|
| ac | 141 | 182.6 s |
| noise | 7 | 7.1 s |
| slew | 37 | 228.4 s |
| quiescent | 67 | 2224.7 s |

## CI

`bash .ci/run` in a fresh clone of commit 6f7a7a6 with a copy of the shared folder beside it,
HOME unset, CI=true and two cores (taskset) ended with exit status 0 in 1311 s: make test 317 s
with 638 passed, 0 failed and 2 listed misses, make signoff 990 s with primitives, ota and por
all SIGNOFF OPEN. The testbench runs of the ota configuration took, added over their runs on
one core each:

| testbench | runs | time |
|---|---|---|
| ac | 141 | 138.5 s |
| noise | 7 | 6.3 s |
| slew | 37 | 152.7 s |
| quiescent | 67 | 1520.1 s |

The locked pending list holds the rows `ota:lvs:ota_classab`, `ota:pex:ota_classab`,
`por:lvs:por_bor` and `por:pex:por_bor`. With them on the project's list, `signoff run
signoff/ota.toml` failed lvs and pex with "nothing fails under the pending row", because no cell
has a layout yet and both checks have nothing to judge, so the project's list leaves them out
until the placed cells give lvs and pex something to fail.
