# lathecells

lathecells is a library of Magic Tcl procedures that draw analog layout primitives on the
SKY130 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5, cap_mim_m3_1 and res_xhigh_po). Two blocks
of a 3.3 V capacitive MEMS readout are built from it.

| block | function |
|---|---|
| `ota_classab` | Fully differential tail-current-booster class-AB OTA with a boost mode, a static-tail mode, double-sampling CMFB and power-down |
| `por_bor` | Power-on reset and brown-out monitor that holds the interface in power-down until the supply is good |

Seven primitives are drawn: the guard ring (`guardring`), the common-centroid pair
(`diffpair`), the cascoded mirror (`mirror`), the MIM unit array (`mimarray`), the
res_xhigh_po ladder (`ladder`), the row of unit devices (`units`) and the series stack
(`stack`). Their sweep cells pass DRC, LVS and extraction in
`signoff run signoff/primitives.toml`, except the LVS of the ring cells, which holds no
device and stays open with a `tool:` row.

The OTA is sized from gm/ID tables of both 5 V devices (`sizing/tables/`, written by
`make tables`) by `sizing/size_ota.tcl` (`make sizes`), which writes `sizing/ota_sizes.tsv`.
Its schematic is drawn in xschem under `schematic/`, and `make netlist/ota_classab.spice`
writes the netlist that `signoff run signoff/ota.toml` simulates with the testbenches under
`benches/`: ac and noise with the clocks held, slew in unity feedback with a 1 V differential
step, and quiescent, offset, settle and pd with the CMFB clocks running after power-down.
Settle runs a switched-capacitor gain stage of feedback factor 1/2 with BOOST high; the others
run with BOOST high and low and print the worse figure. `make mc SAMPLES=300` runs every
mismatch row over 300 samples outside CI and writes its report to `runs/`, `make crossings`
runs the ac testbench at the crossing corners of `signoff/ota_crossings.toml`, and `make
check-pd` checks the power-down state at every corner. The OTA sizing page in `doc/` gives the tables, the
study of both candidate topologies, the design and the predicted figures beside those of the
schematic. `layout/ota_classab.tcl` places the OTA from the primitives (the OTA layout page in
`doc/`); the cell is not routed yet, so `make signoff` runs its DRC apart and prints its area,
`make check-rings-ota` checks the input pair's guard ring, and `make placed-caps` compares its
devices and capacitances with the schematic's. The POR is not built yet. Every part of the plan that is
not built yet, and every row that the schematic misses, is listed in `signoff/pending`.

## Tools

| tool | version on this machine | use |
|---|---|---|
| Magic | 8.3.629 | layout from Tcl, extraction |
| xschem | 3.4.7 | schematics and symbols |
| ngspice | 45 | simulation with the PDK's `libs.tech/combined/sky130.lib.spice` |
| netgen | 1.5.321 | LVS, run by `signoff` |
| KLayout | 0.30.8 | the PDK's full DRC deck, run by `signoff` |
| OpenVAF | OpenVAF-reloaded, which prints no version number | Verilog-A models for ngspice |
| tclsh and tcllib | Tcl 8.6.16, tcltest 2.5.9, json 1.3.6, csv 0.10 | scripts and tests |
| `signoff` | 1.6c | the project's sign-off |

xschem 3.4.7, ngspice 45 and KLayout 0.30.8 are the series that the plan names. The PDK is
sky130A under `PDK_ROOT`, which the Makefile sets to `/opt/pdk` unless the environment gives
another folder. The scripts read it from the environment and stop with a message where it is
unset, so they are run through `make`.

`signoff` is the sign-off of this project. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## Set-up

```
make
make test
```

`make` builds every layout into `build/mag/`, writes the netlists into `netlist/`, and runs
`signoff run` on `signoff/primitives.toml`, `signoff/ota.toml` and `signoff/por.toml`.
`make test` runs the tcltest suites under `tests/`, side by side, at most one a core, and ends
with the line `N passed, N failed`.
`make check-gmid` runs the cross-check and the column checks of the gm/ID tables, and
`make check-noise` the noise formula check of the OTA schematic, which runs `.noise` with the
kit's res_xhigh_po resistors replaced by linear ones, because ngspice gives the kit's resistor
body no thermal noise. `.ci/run` installs what is
missing, runs `make test` and `make signoff`, and prints `signoff/pending`, the stretch rows that
signoff reports as missed or not measured, and `tests/known-misses.txt`.
