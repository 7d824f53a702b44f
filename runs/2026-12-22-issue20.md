# Power-down runs, 22 December 2026

These runs closed the third part of the fifth step (power-down state, drift with the clocks
stopped, the wake of the mismatch samples) on the schematic after the power-down repair of this
part: pull-downs on the cascode sources and on the middle nodes of the CMFB clock gates, the
clock gates' two NMOS devices swapped, and a pull-up of the tail node (design review W14). Each
run was made with `signoff sim` on the schematic, one ngspice run a core.

## Power-down state

`make check-pd` (`tclsh checks/pd_state.tcl`), 28 operating points, 117 s on one core. It
passes at every corner:

| corner | supply current | largest device current | largest move |
|---|---|---|---|
| tt | 98.3 pA | 7.7 pA | 0.25 mV |
| tt_cold | 89.4 pA | 3.6 pA | 0.04 mV |
| tt_hot | 1.07 nA | 0.80 nA | 0.001 mV |
| ss_cold | 78.0 pA | 3.6 pA | 0.16 mV |
| ss_hot | 0.47 nA | 0.34 nA | 0.001 mV |
| ff_cold | 0.10 nA | 4.8 pA | 0.29 mV |
| ff_hot | 2.66 nA | 1.92 nA | 0.001 mV |

The largest device current at the hot corners is the power-down pull-down of `vctrl`; every
largest move is at `xbias.ps` or `xcmfb.p1b`. Before the check's tolerances were tightened
(reltol 1e-6, vntol 0.1 nV), the same schematic read 93 nA in each device of the input pair at
ss_cold, a pair fully on with no current to carry; with them it reads 0.3 pA. A first repair that
put the pull-downs on the old clock gates drew 164 µA at ff_hot through the gates' pull-ups.

## Power-down testbench

`benches/ota_pd.spice` at every corner, one run on one core each (47 s to 55 s):

| corner | leakage, worse mode | wake, BOOST high | wake, BOOST low | drift, clocks stopped 20 µs |
|---|---|---|---|---|
| tt | 0.116 nA | 8.0 µs | 4.5 µs | 1772 mV |
| tt_cold | 0.179 nA | 8.0 µs | 4.5 µs | 1826 mV |
| tt_hot | 1.53 nA | 7.5 µs | 4.5 µs | 1746 mV |
| ss_cold | 0.143 nA | 9.5 µs | 5.5 µs | 1523 mV |
| ss_hot | 0.711 nA | 9.0 µs | 5.0 µs | 1423 mV |
| ff_cold | 0.149 nA | not awake | 4.0 µs | 2120 mV |
| ff_hot | 3.76 nA | not awake | 3.5 µs | 2071 mV |

pd_leakage (100 nA, stretch) is met, 3.76 nA at ff_hot. The wake row (5 µs, stretch) is
missed, 9.5 µs at ss_cold, and at ff_cold and ff_hot with BOOST high the mean output common mode
stays more than 50 mV from VCM, as in the vocm row (51.6 mV and 49.9 mV before the repair), so
no wake figure is printed there; ff_hot woke in 6.0 µs before the repair, whose clock gates
moved the common mode by a few tenths of a millivolt.

The drift is the output common mode 20 µs after both clocks stopped low, less its mean over the
last clock period before; it is printed as information (design review U4). With both clocks low
every CMFB switch on `vctrl` is open, the common-mode loop is open, and the outputs run towards
VDD within the 20 µs. The datasheet's draft (Conditions of use) requires the clocks to run
whenever PD is low.

## Wake over mismatch

The pd testbench over 30 mismatch samples at ss_cold, the corner of the slowest wake (`signoff
sim signoff/ota.toml pd --corner ss_cold --schematic --samples 30 --seed 1`, four runs side by
side, 9 minutes): twake 9.5 µs to 10.0 µs, every sample awake. The quiescent testbench's
windows are 10 clock periods (5 µs) each after PD falls, so the slowest wake takes two of its
ten windows and leaves eight to spare; its count of windows stays 10.

## Tests

`tests/pd_state.test` 13 passed (with pd_state-1.7, a wide PMOS fully on, and pd_state-3.1,
the schematic at every corner, which is no longer a listed miss), `tests/bench_clocked.test` 77
passed, with the drift's transient in the pd testbench.
