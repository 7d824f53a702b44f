# Clocked testbench runs, 22 December 2026

These runs closed the first part of the fifth step of the order of work, the slew and quiescent
testbenches and the mismatch rows at the binding corners. The sign-off figures come from the CI
run of commit 6a0d725, whose schematic netlist equals that of commit 534811f.

## Sign-off of the schematic

`signoff run signoff/ota.toml` ended SIGNOFF OPEN in 978 s on two cores. The rows run on the
schematic netlist, because the OTA has no layout yet. Each figure is the worse of BOOST high and
BOOST low.

| row | worst | where | values | margin |
|---|---|---|---|---|
| iq | 26.94 µA | ff_hot | 7 corners, 25.32 µA to 26.94 µA | 10.2 % |
| vocm | 51.56 mV | ff_cold | 7 corners, 12.67 mV to 51.56 mV | missed |
| gain | 60.41 dB | ff_hot | 7 corners, 60.41 dB to 69.90 dB | 20.8 % |
| gbw | 6.366 MHz | ss_hot | 7 corners, 6.366 MHz to 9.571 MHz | 6.1 % |
| pm | 82.01° | ss_cold, 1 pF | 14 values, 82.01° to 86.10° | 36.7 % |
| noise | 17.89 nV/√Hz | ss_hot | 7 corners, 12.49 nV/√Hz to 17.89 nV/√Hz | 55.3 % |
| slew | 5.556 V/µs | ss_hot | 7 corners, 5.556 V/µs to 5.993 V/µs | missed |
| boost | 1.025 | ff_hot | 7 corners, 1.025 to 1.123 | missed |
| gain_mc | 65.83 dB | tt, sample 21 | 30 samples, 65.83 dB to 67.73 dB | 31.7 % |
| gbw_mc | 6.455 MHz | tt, sample 2 | 30 samples, 6.455 MHz to 9.062 MHz | 7.6 % |
| pm_mc | 82.03° | tt, 1 pF, sample 3 | 60 values, 82.03° to 86.10° | 36.7 % |
| vocm_mc | 45.02 mV | tt, sample 12 | 30 samples, 4.61 mV to 45.02 mV | 10.0 % |
| gbw_mc_ss_hot | 5.280 MHz | ss_hot, sample 2 | 30 samples, 5.280 MHz to 7.029 MHz, 2 under 6 MHz | missed |
| slew_mc_ss_hot | 4.598 V/µs | ss_hot, sample 2 | 30 samples, 4.598 V/µs to 6.142 V/µs, all under 10 V/µs | missed |
| iq_mc_ff_hot | 29.97 µA | ff_hot, sample 21 | 30 samples, 22.09 µA to 29.97 µA | 0.1 % |

The margin is the distance from the limit as a share of it. The stretch rows gain_66 (60.41 dB
at ff_hot) and flicker_corner (62.89 kHz at ss_cold) are missed, and offset, pd_leakage, wake,
settle and area are not measured yet. The fault `tail_ratio` was caught by the gbw row at
3.348 MHz at ss_hot.

The clocked testbenches read these figures at every corner.

| corner | slew (V/µs) | static slew (V/µs) | boost | common-mode excursion (mV) | peak current (µA) | IQ (µA) | output common-mode error (mV) |
|---|---|---|---|---|---|---|---|
| tt | 5.810 | 5.469 | 1.062 | 238.8 | 34.17 | 26.12 | 27.20 |
| tt_cold | 5.971 | 5.441 | 1.097 | 254.0 | 36.87 | 25.90 | 29.08 |
| tt_hot | 5.611 | 5.427 | 1.034 | 463.4 | 32.03 | 26.43 | 29.17 |
| ss_cold | 5.978 | 5.323 | 1.123 | 169.9 | 33.20 | 25.32 | 12.67 |
| ss_hot | 5.556 | 5.332 | 1.042 | 350.9 | 31.60 | 25.88 | 14.83 |
| ff_cold | 5.993 | 5.544 | 1.081 | 262.2 | 35.97 | 26.45 | 51.56 |
| ff_hot | 5.619 | 5.484 | 1.025 | 690.1 | 32.36 | 26.94 | 49.92 |

Every quiescent run settled, BOOST high in the fifth window of 10 periods at most corners and
BOOST low in the fourth. Over the 60 mismatch samples at tt and ff_hot, 1 mode settled in the
third window, 89 in the fourth and 30 in the fifth, against a count of 10 windows.

## Tolerance of the quiescent testbench

The output common mode of sample 15 at ff_hot, the one sample whose run with the default
tolerances did not settle, was read with other tolerances and time steps. Each figure is that of
BOOST high, with the full count of 12 windows.

| reltol | chgtol | largest step | common-mode error (mV) | time (s) |
|---|---|---|---|---|
| 1e-3 | 1e-14 | 10 ns | 18.0, settled in window 10 | 20 |
| 1e-3 | 1e-14 | 2 ns | 14.0 | 49 |
| 1e-3 | 1e-14 | 1 ns | 23.0 | 79 |
| 1e-3 | 1e-14 | 0.5 ns | 20.5 | 120 |
| 1e-3 | 1e-16 | 10 ns | 44.5 | 27 |
| 1e-3 | 1e-17 | 10 ns | 45.5 | 35 |
| 1e-3 | 1e-18 | 10 ns | 44.5 | 50 |
| 1e-4 | 1e-14 | 10 ns | 46.4 | 32 |
| 1e-4 | 1e-14 | 2 ns | 46.3 | 68 |
| 1e-4 | 1e-14 | 1 ns | 46.8 | 92 |
| 1e-4 | 1e-14 | 0.5 ns | 47.1 | 141 |
| 1e-4 | 1e-16 | 10 ns | 44.5 | 69 |
| 1e-5 | 1e-14 | 10 ns | 44.6 | 54 |
| 1e-5 | 1e-14 | 5 ns | 44.5 | not recorded |
| 1e-5 | 1e-14 | 2 ns | 44.6 | not recorded |
| 1e-6 | 1e-14 | 10 ns | 44.6 | not recorded |

Gear integration at the default tolerances read 40.9 mV. The default tolerances read the error at
less than half of its converged value. The testbench
runs at reltol 1e-5 and pauses at the end of each window from the second on, so it stops once
settled; the same sample then took 19 s and read 44.6 mV. The times were taken with up to eight
runs at once on eight cores, so they compare only roughly. The supply current moved by less
than 0.4 % over the whole table. The slew testbench at ss_hot read 5.5561 V/µs at the default
reltol, 5.5567 V/µs at 1e-4 and 5.5567 V/µs at 1e-5, and its common-mode excursion 351.1 mV,
348.3 mV and 348.4 mV, so it runs at 1e-4, which took no longer than the default.

## Runs outside sign-off

These were made with `signoff sim` on the schematic, at reltol 1e-5, while the testbenches were
written, and are not kept.

- At tt the output common-mode error was 17.3 mV at 3.0 V, 27.2 mV at 3.3 V and 38.3 mV at
  3.6 V.
- With CMFB capacitors of 10 µm by 10 µm in place of 5 µm by 5 µm, in a scratch copy of the
  netlist, the error at ff_cold fell from 51.6 mV to 37.7 mV and at tt from 27.2 mV to 21.8 mV.
- An operating point at tt with the clocks held, PD low and a servo on vctrl read 25.70 µA from
  the branches out of VDD (the two tail devices 12.10 µA each, the PMOS bias diode 0.51 µA and
  IBIAS 1 µA) and vctrl 7 mV above VREF, against 26.12 µA from the quiescent testbench.

## Tests and CI

`bash .ci/run` in a fresh clone of commit 6a0d725 with a copy of the shared folder beside it,
HOME unset, CI=true and two cores (taskset) ended with exit status 0 in 1378 s.

| part | time | result |
|---|---|---|
| make test | 329 s | 600 passed, 0 failed, 2 listed misses |
| make signoff | 1046 s | primitives, ota and por all SIGNOFF OPEN |

The testbench runs of the ota configuration took, added over their runs on one core each:

| testbench | runs | time |
|---|---|---|
| ac | 141 | 85.8 s |
| noise | 7 | 4.2 s |
| slew | 37 | 273.7 s |
| quiescent | 67 | 1562.4 s |

The same CI run of commit d8568fc, whose testbenches differ from 6a0d725 in a comment only and
whose tests add three cases of the log check, ended with exit status 0 in 1309 s: make
test 311 s with 603 passed, 0 failed and 2 listed misses, make signoff 996 s, every figure of the
tables above the same, the quiescent runs 1466.4 s and the slew runs 284.4 s in all.

The quiescent testbench holds 26 of the 32 minutes of simulation, 23 s a run. The suite of this
step, `tests/bench_clocked.test`, took 42.3 s, of which the schematic at tt and its operating
point take about 25 s.
