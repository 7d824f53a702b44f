# Settling and offset runs, 22 December 2026

These runs built the settle and offset testbenches of the second part of the fifth step, on the
schematic netlist of commit 1d0189a, which is unchanged. Each was made with `signoff sim` on
the schematic, one ngspice run a core.

## Output range

A dc sweep of a scratch copy of the slew testbench, with the series sources swept from −0.75 V
to +0.75 V in opposite signs so that the input common mode stays at VCM, gave the range of the
differential output where the incremental gain is at least 50 dB:

| corner | range of the differential output | gain at 0 V |
|---|---|---|
| tt | −1.21 V to +1.21 V | 2118 |
| tt_hot | −0.65 V to +0.65 V | 1160 |
| ss_cold | −1.49 V to +1.50 V | 3127 |
| ss_hot | −0.64 V to +0.64 V | 1236 |
| ff_cold | −1.49 V to +1.50 V | 2619 |
| ff_hot | −0.65 V to +0.65 V | 1049 |

tt_cold was not read. The settle testbench steps the differential output from −0.6 V to +0.6 V.

## Settling

| corner | tsettle (ns) | static error (mV) | time |
|---|---|---|---|
| tt | 6366.5 | −1.954 | 139 s |
| tt_cold | 6323.7 | −1.355 | 145 s |
| tt_hot | 6395.1 | −4.479 | 135 s |
| ss_cold | 7845.2 | −1.491 | 133 s |
| ss_hot | 7896.0 | −4.820 | 140 s |
| ff_cold | 5012.1 | −1.326 | 134 s |
| ff_hot | 5072.4 | −4.471 | 136 s |

The times are those of one run on one core with up to eight runs on eight cores. The figure at
tt against the tolerances of the run:

| reltol | largest step | tsettle (ns) | time |
|---|---|---|---|
| 1e-5 | 2 ns | 6356.7 | 31 s |
| 1e-6 | 1 ns | 6364.4 | 50 s |
| 1e-7 | 1 ns | 6364.6 | 94 s |
| 1e-6 | 0.5 ns | 6363.1 | 89 s |
| 1e-6 | 0.2 ns | 6366.5 | 136 s |
| 1e-7 | 0.1 ns | 6367.4 | 240 s |
| 1e-7 | 0.05 ns | 6368.2 | 435 s |
| 1e-7 | 0.02 ns | 6367.8 | 1028 s |

The testbench runs at 1e-6 and 0.2 ns, and reltol and the largest step ten times smaller moved
the figure by 1.3 ns, 0.5 % of the limit. At ss_hot the figure was 7891.8 ns at 1e-5 and 2 ns and
7896.0 ns at 1e-6 and 0.2 ns. Where the slow term crosses the band of 0.15 mV, its slope is about
0.1 mV/µs, so 1 µV of the waveform moves the figure by about 10 ns.

With the outputs 0.6 V apart, each edge of the CMFB clocks moved the differential output at tt
by up to 7.4 mV, and it took 228 ns of each half period of 250 ns to return within the band of
its value at the end of the half period (read from the waveform of the tt run at 1e-5 and 2 ns).

## Offset

The offset testbench over the 30 samples at tt read a sigma of 2.17 mV, from −4.00 mV to
+4.03 mV, in 186 s on three cores. One sample settled in the second window of 10 periods, 33 in
the third, 15 in the fourth and 11 in the fifth, of the 60 runs of both modes against a count of
10 windows. The nominal run reads 1e-11 mV.

The hand figure from the kit's mismatch parameters is 1.64 mV (OTA sizing, Settling and offset):
the pair gives 1.55 mV and the NMOS sources 0.53 mV. The kit's formula for the threshold shift
was checked against 300 instances of each device in one run, within 4 %. The threshold shifts
of the core devices that the kit drew for samples 1 to 30 were read from the decks of the 30
runs, and a least-squares fit of the 30 offsets to them gave coefficients of 1.01 for the pair,
0.43 for the sources (0.44 by hand), 0.033 for the PMOS cascodes and 0.005 for the NMOS cascodes,
with a residual of 11 µV. The pair's draws in those samples have a sample sigma of 2.01 mV
against the expected 1.55 mV, and the formula on those draws gives 2.12 mV.

## Mismatch over 300 samples

`make mc SAMPLES=300 MC_JOBS=5` ran every mismatch row over samples 1 to 300 on five cores, while
other runs used the rest of the machine, in 4579 s, and wrote Mismatch rows over 300 samples:

| row | corner | worst | where | yield |
|---|---|---|---|---|
| gain_mc | tt | 65.62 dB | sample 162 | 100.0 % |
| gbw_mc | tt | 6.455 MHz | sample 2 | 100.0 % |
| pm_mc | tt | 81.95° | 1 pF, sample 162 | 100.0 % |
| vocm_mc | tt | 51.15 mV | sample 252 | 99.7 % |
| gbw_mc_ss_hot | ss_hot | 5.28 MHz | sample 2 | 85.7 % |
| slew_mc_ss_hot | ss_hot | 4.653 V/µs | sample 2 | 0.0 % |
| iq_mc_ff_hot | ff_hot | 30.88 µA | sample 162 | 98.7 % |
| offset | tt | sigma 1.75 mV, from −4.58 mV to +5.40 mV | | |

The vocm_mc and iq_mc_ff_hot rows, met by the 30 samples of the sign-off, each fail in samples
beyond the thirtieth: one sample of vocm_mc and four of iq_mc_ff_hot. The offset sigma of
1.75 mV lies 6.5 % above the hand figure of 1.64 mV.

## Power-down state

`tclsh checks/pd_state.tcl` on the schematic, at the seven corners' process, temperature and
supply, with PD high, PHI1 high, BOOST high and IBIAS left to the block, took 170 s on one core
for 28 operating points. It failed at tt and the cold corners (design review, W14):

| corner | supply current | largest device current | floating nodes, largest move |
|---|---|---|---|
| tt | 98.9 pA | 12.1 pA | s5, s6 115 mV; na 37 mV |
| tt_cold | 94.4 pA | 8.2 pA | na 178 mV; nb 64 mV; s5, s6 31 mV |
| tt_hot | 659 pA | 804 pA | none, largest move 0.75 mV |
| ss_cold | 82.3 pA | 7.3 pA | na 205 mV; nb 60 mV; s5, s6 20 mV |
| ss_hot | 333 pA | 338 pA | none, largest move 1.7 mV |
| ff_cold | 107 pA | 9.3 pA | na 139 mV; nb 56 mV; s5, s6 43 mV |
| ff_hot | 1.49 nA | 1.92 nA | none, largest move 1.9 mV |

s5 and s6 are `xcore.s5` and `xcore.s6`, na and nb `xcmfb.na` and `xcmfb.nb`, and every move
was in the run with gmin a thousand times smaller. The kit's resistor and capacitor corners are
not applied in this check, which loads the process section only.

## Power-down testbench

`benches/ota_pd.spice` holds PD high for 4 µs with the clocks running, then releases it with the
IBIAS source, and runs 80 clock periods in each BOOST mode. `signoff sim` read, one run on one
core each:

| corner | leakage, worse mode | wake, BOOST high | wake, BOOST low | time |
|---|---|---|---|---|
| tt | 0.123 nA | 8.0 µs | 4.5 µs | 60 s |
| tt_cold | 0.109 nA | 8.0 µs | 4.5 µs | 54 s |
| tt_hot | 1.27 nA | 7.5 µs | 4.5 µs | 49 s |
| ss_cold | 0.107 nA | 9.5 µs | 5.5 µs | 49 s |
| ss_hot | 0.533 nA | 9.0 µs | 5.0 µs | 43 s |
| ff_cold | 0.163 nA | not awake | 4.0 µs | 57 s |
| ff_hot | 3.03 nA | 6.0 µs | 3.5 µs | 44 s |

The pd_leakage stretch row of 100 nA is met with 3.03 nA at ff_hot. The wake stretch row of 5 µs
is missed, 9.5 µs at ss_cold, and at ff_cold with BOOST high the mean output common mode stays
more than 50 mV from VCM, as the vocm row is missed there, so the wake never ends and no figure
is printed. The quiescent testbench's windows of 10 periods, of which the slowest wake takes
the first two, leave eight to spare at every corner; the wake of the mismatch samples was not
run. The output common mode leaves VCM by about 0.48 V within a few nanoseconds of each rising edge
of PHI1 at tt (the largest instantaneous excursion of every period of the tt run, 11 ns after
the period starts), so the testbench reads the common mode as a mean over each period. The drift of the output common mode with the clocks stopped (design review, U4) was
not run.

## Lowest working supply

Scratch copies of the ac and quiescent testbenches with the supply as a parameter were run with
`signoff sim` at each corner's process and temperature from 3.30 V down in steps of 50 mV, each
scan stopping at its first failure: 164 steps of one ac and one quiescent run, 328 runs in
1569 s with three at a time on one core each, after two runs at tt and 3.30 V that reproduced
the committed figures (66.518 dB, 26.119 µA, 27.2 mV). The table is in the OTA sizing page,
Lowest working supply: 2.00 V at ff_hot to 2.50 V at ss_cold, set by the output common mode at
every corner. The gain never failed, least 53.0 dB at ff_hot and 1.95 V.

## Crossings

`make crossings` ran the ac testbench on the schematic at the six crossings of
`signoff/ota_crossings.toml`, at 2.50 V, the highest of the lowest working supplies, and at
3.0 V for ff at 125 °C, in 25 s on one core, and wrote Crossings of the OTA. Gain, gbw and pm
were met at every crossing, least 59.16 dB and 6.41 MHz for ff at 125 °C and 3.0 V and 82.18° at
sf with 1 pF.

## Tests and CI

`make test` ran its suites side by side, at most one a core. On eight cores, with other runs
loading the machine, it took 71 s for 666 passed, 0 failed and 2 listed misses, and 104 s for
683 passed once the report tests were in.

`bash .ci/run` in a fresh clone of commit c2d4a88 with a copy of the shared folder beside it,
HOME unset, CI=true and two cores (taskset) ended with exit status 0 in 1985 s: make test 195 s
with 683 passed, 0 failed and 2 listed misses, two suites at a time, and make signoff 1787 s
with primitives, ota and por all SIGNOFF OPEN. The CI of commit 6f7a7a6 on the same two cores
ran make test one suite after another in 317 s for 638 tests (Servo repair runs, 22 December
2026), and the CI that the issue names took 766 s for make test on eight cores, one suite after
another, of 28 min 49 s. The testbench runs of the ota configuration took, added over their runs
on one core each:

| testbench | runs | time |
|---|---|---|
| ac | 141 | 155.9 s |
| noise | 7 | 8.5 s |
| slew | 37 | 184.2 s |
| quiescent | 67 | 1552.6 s |
| settle | 7 | 860.7 s |
| offset | 30 | 527.4 s |

The sign-off printed the stretch rows settle, missed with 7896 ns at ss_hot (5012 ns to 7896 ns
over the corners), and offset, met with a sigma of 2.17 mV over 30 samples at tt.
