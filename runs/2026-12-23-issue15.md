# Placement runs, 23 December 2026

These runs placed the OTA from the primitives (the sixth step), with two new primitives, the
ring check and its fault, and repeated the schematic's testbenches after the coupling
capacitors C13 and C14 were redrawn as four MIM units each. They ran from 03:30 to 06:00 on
eight cores shared by up to twelve processes, so the times are loaded ones.

## Layout

| run | command | time | result |
|---|---|---|---|
| placed cell | `make layout` | 5.6 s, with the sweep cells | `ota_classab` 142.62 µm by 159.71 µm, 22 777 µm² against 15 000 µm² of the area stretch row (145.94 µm by 159.71 µm with R13 and R14 of four units) |
| DRC of the placed cell | `signoff run signoff/ota.toml -D placed=build/mag/ota_classab.mag --only drc` | 9 s | PASS, the PDK's KLayout deck and Magic's full rules |
| primitives | `signoff run signoff/primitives.toml` | 131 s in the CI of commit f948719 on two cores | drc 42 of 42 cells, lvs open only on the three ring cells of the tool row |
| ring check | `make check-rings-ota` | 1.2 s | PASS, 24 devices on INP and INN inside a closed n-tap ring |
| ring check on the fault | the patch `tests/faults/ring_removed.patch`, then `make layout` and `make check-rings-ota` | 4 s for the patch, the build and the check in `signoff run signoff/ota.toml --only faults` | FAIL, 24 of 24 devices outside a closed n-tap ring, first the INN gate at −6.780, −34.430 µm |
| placed devices | `tclsh checks/placed_devices.tcl` | 1 s | PASS, every kind of device agrees, 126 dummies of the layout and the CMFB's two dummy switches left out |

## Placed netlist

`make placed-caps` extracts the placed cell flat with its top labels alone (1 s) and prints the
node capacitances of OTA layout, Parasitic estimate (0.5 s a corner). The same extraction, with
its subcircuit renamed `ota_classab`, ran the ac testbench at ss_hot in place of the schematic
(`signoff sim` on a scratch configuration that differs from `signoff/ota.toml` only in its
netlist, 30 samples, two runs side by side, about 15 minutes each). On the chosen placement:
gain 61.08 dB, gbw 6.461 MHz, pm 79.37° with 1 pF, and in the worst of 30 samples gbw
6.266 MHz (sample 26) and pm 79.26°. On the placement with R13 and R14 of four units: gbw
6.458 MHz, pm 79.28°, worst sample 6.298 MHz (sample 15).

## Schematic with C13 and C14 of four units and R13 and R14 of 1.85 MOhm

`signoff sim signoff/ota.toml BENCH --schematic` on the netlist of commit 9b1bf79, candidate F
with C13 and C14 of four units, three runs side by side for each of two benches at once. Every
row of Booster runs, 23 December 2026, reads within 0.1 % of its figure there, except the
settling time at tt_cold.

| corner | gain (dB) | gbw (MHz) | pm at 1 pF (deg) | noise (nV/√Hz) | iq (µA) | vocm (mV) | slew (V/µs) | boost |
|---|---|---|---|---|---|---|---|---|
| tt | 66.26 | 8.284 | 82.67 | 19.85 | 26.66 | 3.26 | 15.97 | 2.845 |
| tt_cold | 69.29 | 9.607 | 82.62 | 18.26 | 26.20 | 6.49 | 20.34 | 3.682 |
| tt_hot | 60.61 | 6.820 | 82.97 | 22.51 | 27.32 | 5.69 | 12.63 | 2.205 |
| ss_cold | 69.95 | 9.377 | 82.47 | 18.69 | 25.59 | 23.89 | 20.11 | 3.742 |
| ss_hot | 61.07 | 6.612 | 82.91 | 23.32 | 26.83 | 3.52 | 12.63 | 2.252 |
| ff_cold | 68.45 | 9.757 | 82.81 | 17.92 | 26.85 | 13.42 | 20.12 | 3.550 |
| ff_hot | 59.87 | 6.983 | 83.05 | 21.80 | 27.84 | 11.98 | 12.79 | 2.188 |

Mismatch rows over 30 samples: gbw_mc_ss_hot 6.492 MHz (sample 29), slew_mc_ss_hot 12.01 V/µs
(sample 25), iq_mc_ff_hot 28.30 µA (sample 24), vocm_mc 7.56 mV (sample 9), gain_mc 66.11 dB,
gbw_mc 8.111 MHz, pm_mc 82.62°. The flicker corner reads 105 kHz to 172 kHz against its stretch
row of 10 kHz. Times: slew 94 s, ac 107 s, noise 12 s, quiescent 1679 s, settle 874 s.

`make check-noise`: +2.7 % at tt and +1.3 % at ss_hot against `.noise` with linear resistors.
`make check-pd`: passes at every corner. Power-down: leakage 3.83 nA at ff_hot, wake 8.0 µs to
12.5 µs (ss_cold). Offset: sigma 2.457 mV at tt over 30 samples, 623 s.

The settle testbench with a phase of 40 µs (`--at tamp=40u`, 7 corners, three runs side by
side): 11327 ns at tt, 6563 ns at tt_cold, 12262 ns at tt_hot, 11937 ns at ff_cold, 12622 ns at
ff_hot, and no figure at ss_cold and ss_hot, where the error decays with about 4.6 µs from
10.0 mV at 1 µs to 0.21 mV at 20 µs against a band of 0.14 mV.

## Candidate G: R13 and R14 of 0.93 MOhm

A scratch netlist with R13 and R14 halved and C13 and C14 of one unit of 25 µm each, run on a
scratch configuration that differs from `signoff/ota.toml` only in its netlist, every corner
and the mismatch rows: slew 12.60 V/µs at tt_hot, boost 2.159 at ff_hot, slew_mc_ss_hot
12.01 V/µs, gbw 6.616 MHz at ss_hot, gbw_mc_ss_hot 6.496 MHz, iq 27.84 µA at ff_hot,
iq_mc_ff_hot 28.30 µA, vocm 24.20 mV at ss_cold, noise 23.30 nV/√Hz at ss_hot, flicker corner
115 kHz to 182 kHz; the settle testbench of 20 µs read 9676 ns at tt, 9606 ns at tt_cold,
9762 ns at tt_hot, 7529 ns at ff_cold, 7829 ns at ff_hot and no figure at ss_cold and ss_hot.
Times: slew 117 s, ac 113 s, quiescent 1436 s, noise 15 s. `checks/noise_formula.tcl --corner
ff_hot` read a white floor of 20.83 nV/√Hz from `.noise` with linear resistors, less its 1/f
part, against 19.67 nV/√Hz for F. The noise testbench at ff_hot on the check's copies with
linear resistors (`signoff sim` on a scratch configuration, 20 s each): 25.78 nV/√Hz for the
chosen G with C13 and C14 of four units, 25.46 nV/√Hz for F.

Tail counts tried on the same scratch netlist, ac at ss_hot and quiescent at ff_hot without
samples: 20 units a side 6.316 MHz and 26.63 µA, 22 units 6.901 MHz and 29.05 µA, and 14 units
of 3/2 µm 5.991 MHz (design review, W20).

## Chosen schematic: G with C13 and C14 of four units

The netlist of this commit, G drawn in xschem, on a scratch configuration whose netlist was
written from the committed one before the commit and is equal to it (three runs side by side in
each of three loops): 

| corner | gain (dB) | gbw (MHz) | pm at 1 pF (deg) | noise (nV/√Hz) | iq (µA) | vocm (mV) | slew (V/µs) | boost | tsettle, 40 µs phase (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 66.26 | 8.289 | 82.77 | 19.85 | 26.66 | 3.33 | 15.93 | 2.812 | 9810 |
| tt_cold | 69.29 | 9.611 | 82.70 | 18.25 | 26.20 | 6.58 | 20.28 | 3.641 | 9680 |
| tt_hot | 60.61 | 6.823 | 83.08 | 22.50 | 27.32 | 5.32 | 12.61 | 2.182 | 9826 |
| ss_cold | 69.95 | 9.384 | 82.55 | 18.68 | 25.59 | 24.20 | 20.08 | 3.707 | 14062 |
| ss_hot | 61.07 | 6.616 | 83.02 | 23.30 | 26.83 | 3.99 | 12.62 | 2.233 | 12160 |
| ff_cold | 68.45 | 9.761 | 82.91 | 17.92 | 26.85 | 13.37 | 20.02 | 3.499 | 7553 |
| ff_hot | 59.87 | 6.986 | 83.19 | 21.80 | 27.84 | 11.74 | 12.74 | 2.159 | 7857 |

Mismatch rows over 30 samples: gbw_mc_ss_hot 6.496 MHz (sample 29), slew_mc_ss_hot 12.01 V/µs
(sample 25), iq_mc_ff_hot 28.30 µA (sample 24), vocm_mc 7.57 mV (sample 9), gain_mc 66.11 dB,
gbw_mc 8.115 MHz, pm_mc 82.72°; offset sigma 2.477 mV at tt. Power-down: leakage 3.83 nA at
ff_hot, wake 8.0 µs to 12.5 µs (ss_cold). The settle testbench of the sign-off, 20 µs: 9800 ns
at tt, 9674 ns at tt_cold, 9820 ns at tt_hot, 7553 ns at ff_cold, 7858 ns at ff_hot, no figure
at ss_cold and ss_hot. Times: slew 134 s, ac 148 s, noise 16 s, pd 296 s, offset 753 s,
quiescent 1749 s, settle with 40 µs 1218 s, settle with 20 µs 909 s.

`make check-noise`: −2.4 % at tt and +0.5 % at ss_hot. `make check-pd`: passes at every corner.

Mismatch over 300 samples (`signoff sim signoff/ota.toml BENCH --corner C --schematic
--samples 300`, five runs side by side on six cores): ac at ss_hot, 387 s, every sample meets
gbw_mc_ss_hot, worst 6.401 MHz in sample 215, sigma 0.0677 MHz, pm_mc worst 82.95°; slew at
ss_hot, 428 s, every sample meets slew_mc_ss_hot, worst 12.01 V/µs in sample 25; quiescent at ff_hot, 2261 s on six cores, every sample meets
iq_mc_ff_hot, worst 28.51 µA in sample 208, sigma 0.289 µA.

## CI

`.ci/run` on a clean clone of commit 148f6d3 with HOME unset, `CI=true`, on two cores
(`taskset -c 0,1`), while other runs used the other six cores: exit 0, `make test` 391 s with
940 passed, 0 failed and 3 listed misses, `make signoff` 4039 s, of which the placed cell's DRC
7 s, primitives 128 s, ota 3904 s and por 0 s, 74 minutes in all, over the 60 minutes of the
client's limit. The ota run's testbenches took 7594 s of one core: quiescent 67 runs 3468 s,
offset 30 runs 1616 s, settle 7 runs 1461 s, pd 7 runs 507 s, slew 273 s, ac 258 s, noise 11 s.
The quiescent and offset testbenches start every sample from power-down and wake the block
before they read it, at reltol 1e-5, and the 30 samples at ff_hot that iq_mc_ff_hot added in the
fifth step doubled the quiescent testbench's runs.
