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

The testbench runs at 1e-6 and 0.2 ns. At ss_hot the figure was 7891.8 ns at 1e-5 and 2 ns and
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

## Tests

`make test` ran its suites side by side on eight cores, while other runs loaded the machine, in
71 s: 666 passed, 0 failed, 2 listed misses. One suite after another, the same count of suites
took 317 s of CI on two cores (Servo repair runs, 22 December 2026), and on eight cores, with
other work on the machine, 766 s of a CI of 28 min 49 s (the figure the issue gives).
