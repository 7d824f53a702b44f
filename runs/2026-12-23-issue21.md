# Booster runs, 23 December 2026

These runs redesigned the booster, its common-mode path and the tail's reference (the fourth
part of the fifth step), from 22 December 2026 23:40 to 23 December 2026 on the schematic of
commit 46be884 and its candidates. Candidates were written as scratch netlists outside the
project, run with `signoff sim` on a scratch configuration that differs from `signoff/ota.toml`
only in its netlist, and the chosen one was then drawn in xschem; its netlist gives the same
operating point to six digits at ss_hot, ff_hot and ss_cold. Runs shared eight cores, one
ngspice run a core, up to about twelve runs at once, so the times below are loaded ones.

## Candidates

| candidate | slew runs | other runs |
|---|---|---|
| B (6 of 23 bottom units coupled) | slew, quiescent, noise, pd at every corner, nominal | ac at ss_hot with 30 samples; settle stopped unfinished |
| C (all 23 bottom units coupled, 1.25 pF) | slew, quiescent, noise, pd, ac at every corner, nominal | settle stopped unfinished |
| D (11 units of 1/2 coupled, 0.8 pF) | slew, ac, noise, quiescent at every corner with the mismatch rows | pd at every corner; settle at ss_hot: not settled in the second half of the phase |
| E (as D, 1.25 pF, 0.46 MOhm) | slew at ff_hot, ss_hot and all corners with the ac, noise and slew mismatch rows | quiescent at ff_hot with 30 samples, settle at ss_hot, noise at tt with linear resistors |
| F (chosen) | every testbench at every corner | below |

Further scratch variants were run on single benches and corners to choose the sizes: the pair
at 6, 8, 12 and 24 fingers (GBW at ss_hot flat within 0.8 % from 8 to 12, lower at 24), the
CMFB capacitors and the tail coupling shrunk to 1 µm (GBW at ss_hot +1.4 % and +2.5 %), tail
units of 1/3, 2/2, 4/1 and 8/1, coupling capacitors of 14, 20, 25 and 30 µm, bias resistors of
0.33 MOhm to 1.85 MOhm, and the reference as a single unit, stacks of 4 and stacks of 8. Their
figures are in the OTA sizing page, Booster and tail reference, where they set a size.

## Chosen schematic, every corner

`signoff sim signoff/ota.toml BENCH --schematic` on the netlist of the commit:

| corner | gain (dB) | gbw (MHz) | pm at 1 pF (deg) | noise (nV/√Hz) | noise, linear resistors | iq (µA) | vocm (mV) |
|---|---|---|---|---|---|---|---|
| tt | 66.26 | 8.284 | 82.67 | 19.85 | 21.65 | 26.66 | 3.30 |
| tt_cold | 69.29 | 9.607 | 82.62 | 18.26 | 20.23 | 26.20 | 6.64 |
| tt_hot | 60.61 | 6.820 | 82.97 | 22.51 | 24.13 | 27.32 | 5.66 |
| ss_cold | 69.95 | 9.377 | 82.47 | 18.69 | 19.76 | 25.59 | 23.77 |
| ss_hot | 61.07 | 6.612 | 82.91 | 23.32 | 23.54 | 26.83 | 3.57 |
| ff_cold | 68.45 | 9.757 | 82.81 | 17.92 | 21.89 | 26.85 | 13.42 |
| ff_hot | 59.87 | 6.983 | 83.05 | 21.80 | 26.28 | 27.84 | 12.00 |

The quiescent current is read with the clocks running, the worse of both BOOST modes; the noise
with linear resistors is the noise testbench on a copy of the netlist whose five res_xhigh_po
resistors are linear resistors of their tt body value (design review, W15).

### Slew

| corner | sr_vus | sr_static_vus | boost_x | cm_dev_mv | ipeak_ua |
|---|---|---|---|---|---|
| tt | 15.97 | 5.62 | 2.84 | 81 | 83.9 |
| tt_cold | 20.33 | 5.52 | 3.68 | 68 | 98.4 |
| tt_hot | 12.62 | 5.73 | 2.20 | 90 | 71.8 |
| ss_cold | 20.09 | 5.37 | 3.74 | 185 | 87.4 |
| ss_hot | 12.62 | 5.61 | 2.25 | 93 | 68.2 |
| ff_cold | 20.11 | 5.67 | 3.55 | 68 | 94.4 |
| ff_hot | 12.79 | 5.85 | 2.19 | 91 | 70.3 |

30 samples at ss_hot: 12.00 V/µs in the worst (sample 25), 12.00 to 13.03.

### Power-down testbench

| corner | leakage, worse mode | wake, BOOST high | wake, BOOST low | drift, clocks stopped 20 µs |
|---|---|---|---|---|
| tt | 0.144 nA | 10.0 µs | 6.5 µs | 1864 mV |
| tt_cold | 0.171 nA | 10.5 µs | 6.5 µs | 1911 mV |
| tt_hot | 1.646 nA | 9.5 µs | 6.0 µs | 1933 mV |
| ss_cold | 0.151 nA | 12.5 µs | 7.5 µs | 1428 mV |
| ss_hot | 0.747 nA | 11.5 µs | 7.0 µs | 1596 mV |
| ff_cold | 0.173 nA | 9.0 µs | 6.0 µs | 2232 mV |
| ff_hot | 3.837 nA | 8.0 µs | 5.0 µs | 2276 mV |

### Settling

The settle testbench at every corner, one run on one core each (loaded, about 9 minutes each):
a settling time was read only at tt_cold, 7811 ns (static error −15.7 mV). At tt, tt_hot,
ss_cold, ss_hot, ff_cold and ff_hot the output still moved by more than the band in the second
half of the 20 µs phase, so no figure was printed; at tt the error against the last period was
7.0 mV at 0.7 µs, 0.19 mV at 10.2 µs and 0.007 mV at 18.2 µs, against a band of 0.145 mV. A
scratch copy with R13 and R14 halved to 0.93 MΩ settled at tt in 9667 ns and read a boost of
2.16 at ff_hot; it was run at those two corners only and not adopted.

### Noise formula and power-down state

`make check-noise`: +2.1 % at tt and +0.9 % at ss_hot against `.noise` with linear resistors
(OTA sizing page, Noise formula check). `make check-pd`: passes at every corner, supply current
0.10 nA to 2.74 nA in power-down; before the pull-downs MSB5 and MSB6 the nodes x13 and x14
moved by 51 mV at tt in the run with gmin a thousand times smaller (design review, W18).

### Lowest working supply

`signoff sim signoff/ota.toml ac|quiescent --corner C --schematic --samples 0 --at vdd=...`
over six supplies in steps of 50 mV at each corner (and 2.40 V at ff_cold), 52 minutes for all
corners with two runs side by side. The figures are in the OTA sizing page, Lowest working
supply: 2.05 V (ff_hot) to 2.45 V (ss_cold), set by the output common mode at every corner.

### Wake over mismatch

The pd testbench over 30 samples at ss_cold (`--samples 30`, signoff's seed, two runs side by
side): every sample woke in 12.5 µs with BOOST high; leakage 0.093 nA to 0.156 nA. The quiescent
testbench's windows of 5 µs leave seven of ten to spare, so no wake assist was added and its
count stays 10.

### Mismatch beyond 30 samples

`signoff sim signoff/ota.toml BENCH --corner C --schematic --samples 300`, the runs of
`make mc SAMPLES=300` for the rows at ss_hot and ff_hot, run side by side with the runs above:

| row | corner | worst | where | samples | yield | time |
|---|---|---|---|---|---|---|
| gbw_mc_ss_hot | ss_hot | 6.397 MHz | sample 215 | 300 of 300 | 100 % | 2348 s |
| slew_mc_ss_hot | ss_hot | 12.00 V/µs | sample 25 | 300 of 300 | 100 % | 3047 s |

The run of the quiescent testbench over 300 samples at ff_hot (iq_mc_ff_hot) had finished 215
samples when this record was written; its first 30 read 28.30 µA in the worst (sample 24), and
its count and yield at the end are in the closing note of the booster issue.

### Tests

`make test` on six cores before the commit: every suite passed but bench_clocked-quiescent-op,
which read the tail diode by the name of its single device; it now reads the last device of the
stack and the stack that feeds vpp, and passes. The listed misses are gmid-3.2,
mimarray-small-1 and noise_formula-3.2.
