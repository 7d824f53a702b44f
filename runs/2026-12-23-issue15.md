# Placement runs, 23 December 2026

These runs placed the OTA from the primitives (the sixth step), with two new primitives, the
ring check and its fault, and repeated the schematic's testbenches after the coupling
capacitors C13 and C14 were redrawn as four MIM units each. They ran from 03:30 to 08:00 on
eight cores shared by up to twelve processes, so the times are loaded ones.

## Layout

| run | command | time | result |
|---|---|---|---|
| placed cell | `make layout` | 5.6 s, with the sweep cells | `ota_classab` 145.94 µm by 159.71 µm, 23 307 µm² against 15 000 µm² of the area stretch row |
| DRC of the placed cell | `signoff run signoff/ota.toml -D placed=build/mag/ota_classab.mag --only drc` | 9 s | PASS, the PDK's KLayout deck and Magic's full rules |
| primitives | `signoff run signoff/primitives.toml` | RESULT_PRIMITIVES | drc 42 of 42 cells, lvs open only on the three ring cells of the tool row |
| ring check | `make check-rings-ota` | 1.2 s | PASS, 24 devices on INP and INN inside a closed n-tap ring |
| ring check on the fault | the patch `tests/faults/ring_removed.patch`, then `make layout` and `make check-rings-ota` | RESULT_FAULT | FAIL, 24 of 24 devices outside a closed n-tap ring, first the INN gate at −6.780, −34.430 µm |
| placed devices | `tclsh checks/placed_devices.tcl` | 1 s | PASS, every kind of device agrees, 126 dummies of the layout and the CMFB's two dummy switches left out |

## Placed netlist

`make placed-caps` extracts the placed cell flat with its top labels alone (1 s) and prints the
node capacitances of OTA layout, Parasitic estimate (0.5 s a corner). The same extraction, with
its subcircuit renamed `ota_classab`, ran the ac testbench at ss_hot in place of the schematic
(`signoff sim` on a scratch configuration that differs from `signoff/ota.toml` only in its
netlist, 30 samples, two runs side by side, about 15 minutes): gain 61.08 dB, gbw 6.458 MHz,
pm 79.28° with 1 pF, and in the worst of 30 samples gbw 6.298 MHz (sample 15) and pm 79.16°.

## Schematic with C13 and C14 of four units

`signoff sim signoff/ota.toml BENCH --schematic` on the netlist of commit 9b1bf79, three runs
side by side for each of two benches at once. Every row of Booster runs, 23 December 2026, reads
within 0.1 % of its figure there, except the settling time at tt_cold.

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
`make check-pd`: passes at every corner.
