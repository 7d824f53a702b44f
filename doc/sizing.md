# OTA sizing

`ota_classab` is a telescopic cascode OTA with a PMOS input pair whose tail is a
tail-current booster. The sizes come from gm/ID tables of the two 5 V devices of the PDK,
read by `sizing/size_ota.tcl`, which sizes both candidate topologies of the architecture,
chooses one and writes `sizing/ota_sizes.tsv`. The schematic `schematic/ota_classab.sch` is
drawn with those sizes. This page describes the design, the tables and their checks, the
sizing method, the comparison of the two topologies, and the predicted figures beside those of
the schematic. The tables and the study are recorded in Sizing runs, 22 December 2026, third
step, and the sizes and the schematic figures in Schematic runs, 22 December 2026, fourth step.

## Design

This section describes the schematic of the sizing study. The fourth part of the fifth step
redesigned the bottom current sources, the tail, its reference and the CMFB capacitors; Booster
and tail reference describes the schematic as it now stands, and `sizing/ota_sizes.tsv` lists
its sizes.

The core is a PMOS pair (M1, M2), PMOS cascodes (M3, M4), NMOS cascodes (M5, M6) and NMOS
current sources (M7, M8) whose gates are the CMFB control net `vctrl`. The tail is two PMOS
devices (M9, M10), each carrying half of the quiescent tail current of 24 µA. The gate of M9
is coupled to INP and the gate of M10 to INN through a MIM capacitor of three times the gate
capacitance, and the capacitor's inner node takes its DC level from the tail bias through a
res_xhigh_po resistor with a time constant of 1 µs. A differential input step pulls one gate
down and pushes the other up, so one tail device opens and the other closes, and the tail
current rises with the step. A small differential signal moves both halves of the tail in
opposite directions, so the tail current and the differential gain are unaffected. With BOOST
high a switch joins each capacitor's inner node to its tail gate. With BOOST low that switch
opens and another holds the gate at the tail bias, so the same two devices form a static tail
of the same quiescent current, and the capacitor sees only its resistor, which loads the input
with almost nothing at the crossover. The booster draws no static current and needs no clock.

Every PMOS body is on VDD. The pair's source-body voltage then grows where its VSG is least
(hot, fast, 3.6 V), which raises its VSG there by 0.35 V at ff_hot and gives the PMOS cascode
room above the output. It also lowers the slope factor, so the pair reaches 16.3 /V at ss_hot.

Every mirror is built of unit devices of one width and length that carry 0.5 µA each, an NMOS
unit of 1 µm by 4 µm and a PMOS unit of 1 µm by 3 µm. IBIAS flows through the resistor RN into
the diode MN0 of two NMOS units, so the IBIAS pin sits 0.49 V above the gate of MN0 at tt (0.42 V to 0.56 V over the corners) and is the
gate voltage of the NMOS cascodes. The gate voltage of MN0, the net `vref`, is the reference
that the double-sampling CMFB compares the output common mode against, and each current source
has 23 units. MN1 copies one unit into the PMOS diode MP0 of one PMOS unit, and each tail
device has 24 units. The PMOS cascode gate is a stack of two diodes MP1 hung from the tail node
and drawn down by the unit MN2, so the pair's drain follows the tail node and not the supply.
The pair's current of 11.75 µA is not a whole number of units, so the current sources take
23 units and the CMFB makes up the difference with `vctrl` a few millivolts above `vref`.

The unit devices are a finding of the schematic. The PDK's models of both 5 V devices choose
their bin and threshold from the width of the instance, so one device of 23 µm with 23 fingers
carries 0.38 times the current of 23 devices of 1 µm at the same bias. Each unit is therefore
an instance of its own width with the count as its `mult`, which is also how the extraction
sees the fingers of a drawn device. The PMOS unit is 3 µm long because a unit of 1 µm by 1 µm
spread the supply current over 30 mismatch samples from 15.2 µA to 38.1 µA, and the length
brings that to 20.3 µA to 29.0 µA.

The CMFB has two banks of two 0.05 pF capacitors. In phase 1 bank A joins the outputs to
`vctrl` while bank B is charged between VCM and `vref`, and in phase 2 the banks exchange, so
one bank always senses. The switches on the output side are transmission gates, and the clocks
are gated by PD. With PD high, `vref`, the IBIAS pin and the NMOS cascode gate are pulled to
VSS, the tail bias, the PMOS cascode gate and both tail gates to VDD, `vctrl` to VSS, both
plates of every CMFB capacitor and both outputs to VCM.

## gm/ID tables

The tables `sizing/tables/nfet_g5v0d10v5.tsv` and `sizing/tables/pfet_g5v0d10v5.tsv` hold
the simulated small-signal figures of one device of W = 10 µm with one finger at each point of
a fixed grid. They are written by `tclsh sizing/gmid.tcl` (`make tables`) and are committed
with the generator named in their first line. The second line is the header.

| parameter | values | unit |
|---|---|---|
| process | tt, ss, ff | |
| temp | −40, 27, 125 | °C |
| l | 0.5, 1, 2, 4 | µm |
| vsb | 0, 0.8, 1.6 | V |
| vds | 0.3, 1.0 | V |
| vgs | 0.20 to 2.20 in steps of 0.05 (41 values) | V |

Each table has 3 × 3 × 4 × 3 × 2 × 41 = 8856 data rows, ordered by process, temp, l, vsb,
vds and vgs. Voltages are magnitudes. The pfet is simulated with its source at 0 V and
negative gate and drain voltages. The vsb values reach 1.6 V because the body of the PMOS
input pair is on VDD, and the vds grid has two values so that the tables stay under 1 MB
(851 590 and 849 522 bytes).

| column | unit | content |
|---|---|---|
| process, temp, l, vgs, vds, vsb | as in the grid | operating point |
| id_w | A/µm | drain current per width |
| gm_id | 1/V | gm / ID |
| gm_gds | 1 | intrinsic gain gm / gds |
| ft | Hz | gm / (2π cgg) |
| cgg_w | F/µm | gate capacitance per width, overlap included |
| cdd_w | F/µm | drain capacitance per width, gate-drain overlap and gate-edge junction included |
| vth | V | threshold voltage of the model at the point, as a magnitude |
| sid_white | A²/Hz | white part of the drain current noise density at 100 kHz |
| sid_flicker | A²/Hz | 1/f part of the drain current noise density at 100 kHz |

Numbers have four significant digits. The noise columns are those of the simulated 10 µm
device and are not divided by the width. At the same id_w a noise density scales with the
width, so a device of width W has W / 10 µm times the tabulated density. cdd_w holds no
source or drain area junction, because ad, as, pd and ps are zero in the decks, and the
junction of a drawn device is added from its layout.

### Generation

The generator writes one ngspice deck for each device, process, temperature and length, 72
decks in all, each in its own folder under `build/gmid/`, and runs them as separate ngspice
processes with one thread each, at most `nproc` at once. A deck includes `sky130.lib.spice`
of the PDK at its process and places the device as an instance of the PDK subcircuit. Its
`.control` block changes the sources with `alter` at each of the 246 points and runs `op` and
`noise` at 100 kHz. A deck that exits with an error, prints an error or misses a row fails
the generation, and no table is written. The full generation took 24.1 s on 8 processors.

The operating point values are those of the BSIM4 instance inside the PDK subcircuit. The
instance value `cgg` leaves out the overlap capacitances and `cdd` leaves out the gate-drain
overlap and the drain junction, so the tables use cgg + cgso + cgdo and cdd + cgdo + capbd.
These sums equal the capacitances of a low-frequency ac run on the same device within 0.3 %.

For the noise, the drain sits on a 0 V source whose current drives a 1 Ω current-controlled
voltage source, and `noise v(out) vg lin 1 100k 100k 1` runs with `set sqrnoise`, which keeps
the contribution of each noise generator in the `noise1` plot. sid_flicker is the `1overf`
contribution of the instance and sid_white is the total less it, so sid_white also holds the
thermal noise of the model's series and body resistances (2 % of it for the pfet at vgs
0.30 V and less than 1 % at the other points examined). Every bin of both devices sets
`tnoimod = 1` and `fnoimod = 1`.

Mismatch is off, because the tt, ss and ff sections of the PDK library set `MC_MM_SWITCH=0`
and `MC_PR_SWITCH=0`. Two full generations gave byte-identical tables. `tclsh sizing/gmid.tcl
--slice DEVICE PROCESS TEMP L --out FILE` rebuilds one slice of 246 rows, and the test suite
rebuilds the pfet slice at tt, 27 °C and 1 µm in CI and requires it to equal the committed
rows.

### Lookup

`sizing/lookup.tcl` holds the procedures of the namespace `gmid`.

| procedure | result |
|---|---|
| `gmid::load FILE` | a handle of the table |
| `gmid::grid HANDLE` | a dict of the grid values |
| `gmid::at HANDLE process temp l vds vsb vgs` | a dict of all columns at the point |
| `gmid::at_gmid HANDLE process temp l vds vsb gm_id` | the dict at the vgs where gm_id equals the request |
| `gmid::at_id HANDLE process temp l vds vsb id_w` | the dict at the vgs where id_w equals the request |

process and temp must be grid values. l, vds, vsb and vgs are interpolated linearly, except
that id_w, sid_white and sid_flicker are interpolated logarithmically in vgs. A value outside
the grid is an error that names the parameter, its value and the grid range. `gmid::load`
refuses a missing file, a wrong header, a short row, a field that is not a number, an
unknown process, a repeated row and an incomplete grid. `gmid::at_gmid` searches from the top
of vgs downwards, which gives the strong-inversion side of the gm_id peak.

### Checks of the tables

`checks/gmid_crosscheck.tcl` re-simulates three fixed entries of each device at tt, 27 °C,
l = 1 µm, vds = 1.0 V and vsb = 0 with a separate deck that runs `op` on copies of the device
at vgs and vgs ± 1 mV. ID is the source current and gm the central difference. Both must
agree with the table within 1 %.

| device | entry | vgs (V) | ID difference | gm difference |
|---|---|---|---|---|
| nfet_g5v0d10v5 | weak | 0.75 | +0.00 % | +0.01 % |
| nfet_g5v0d10v5 | moderate | 0.95 | +0.02 % | +0.14 % |
| nfet_g5v0d10v5 | strong | 1.25 | −0.03 % | +0.39 % |
| pfet_g5v0d10v5 | weak | 0.30 | −0.03 % | −0.03 % |
| pfet_g5v0d10v5 | moderate | 1.20 | +0.00 % | +0.27 % |
| pfet_g5v0d10v5 | strong | 1.45 | +0.01 % | +0.52 % |

The gm of the table is that of the BSIM4 instance, and the source resistance of the model
lowers the terminal gm of the cross-check as the current grows.

`checks/gmid_columns.tcl` compares each kind of column once, within 20 %, with a hand
calculation or a second simulation, at tt, l = 1 µm, vds = 1.0 V and vsb = 0.

| comparison | device | table | reference | difference |
|---|---|---|---|---|
| gm_id against 1/(n UT), 27 °C | nfet_g5v0d10v5 | 17.630 /V | 17.630 /V (n = 2.193) | −0.0 % |
| gm_id against 1/(n UT), 125 °C | nfet_g5v0d10v5 | 13.305 /V | 13.307 /V (n = 2.190) | −0.0 % |
| ft against the ac current gain, vgs 0.95 V | nfet_g5v0d10v5 | 1.111 GHz | 1.196 GHz | −7.1 % |
| sid_white against 2 q ID, vgs 0.75 V | nfet_g5v0d10v5 | 1.929e−25 A²/Hz | 2.196e−25 A²/Hz | −12.2 % |
| cgg_w against the ac gate current | nfet_g5v0d10v5 | 2.559e−15 F/µm | 2.557e−15 F/µm | +0.1 % |
| cdd_w against the ac drain current | nfet_g5v0d10v5 | 3.385e−16 F/µm | 3.385e−16 F/µm | +0.0 % |
| gm_id against 1/(n UT), 27 °C | pfet_g5v0d10v5 | 22.360 /V | 22.360 /V (n = 1.729) | −0.0 % |
| gm_id against 1/(n UT), 125 °C | pfet_g5v0d10v5 | 16.785 /V | 16.784 /V (n = 1.736) | +0.0 % |
| ft against the ac current gain, vgs 1.20 V | pfet_g5v0d10v5 | 725.4 MHz | 773.1 MHz | −6.2 % |
| sid_white against 2 q ID, vgs 0.30 V | pfet_g5v0d10v5 | 9.057e−35 A²/Hz | 4.944e−32 A²/Hz | −99.8 % |
| cgg_w against the ac gate current | pfet_g5v0d10v5 | 2.011e−15 F/µm | 2.009e−15 F/µm | +0.1 % |
| cdd_w against the ac drain current | pfet_g5v0d10v5 | 3.332e−16 F/µm | 3.332e−16 F/µm | −0.0 % |

n is taken from the table's own slope between vgs 0.20 V and 0.25 V, so the gm_id comparison
holds gm_id to the slope of id_w and is not an independent test of the model. ft of the table
lies below the crossing of the ac current gain, because the ac gain also carries the current
of the gate-drain capacitance.

The pfet misses the noise comparison. The thermal noise model of the PDK gives the pfet far
less thermal noise than 2 q ID in weak inversion. At tt, 27 °C, l = 1 µm and vds = 1.0 V the
ratio is 5e−4 at vgs 0.20 V, and between 0.35 and 0.45 from 0.55 V to 1.10 V, where the input
pair of the OTA works. The band of 20 % is kept, and the miss is listed in
`tests/known-misses.txt`. The tables keep the simulated values, so the predicted noise of the
OTA is that of the PDK's model, and a hand formula with 2 q ID reads the pair's noise about
2.5 times too high in power.

The nfet gm_id has a local peak near vgs 0.75 V and, at l = 4 µm and at large vsb, rises
again below 0.40 V at currents below 1 pA/µm. A request of `gmid::at_gmid` above the local
peak of such a slice lands in that region. The model gives a negative thermal noise density
at one point (ff, −40 °C, l = 0.5 µm, vgs 2.20 V, vds 0.3 V, vsb 0), which the table keeps.

## Sizing method

`tclsh sizing/size_ota.tcl` (`make sizes`) reads the limits and corners of
`signoff/ota.limits.toml` and the two tables, sizes both topologies and writes the chosen one
to `sizing/ota_sizes.tsv`. Each figure is predicted at all seven corners with 2 pF between the
outputs, and the phase margin also with 1 pF. The worst corner of each figure is reported.

The order is that of the architecture. The input pair current is found from the noise row at
the three corners of 125 °C, and then the least tail current that gives 6 MHz at ss_hot, for
each candidate pair (L of 0.5, 1 or 2 µm, 4 to 16 fingers of 5 to 20 µm). The current budget
is taken next, because it fixes the current. The tail is raised in steps of 1 µA, two units,
while the supply current at every corner stays within 27 µA, 10 % below the iq row, and among
the coupling capacitors of 3, 4 or 6 times the tail gate capacitance the one that gives the
most GBW at ss_hot is kept. The pair with the largest GBW at ss_hot for that tail is then
chosen, the cascodes from the phase margin at ff_cold with 1 pF among those that keep the GBW,
a gain of 6 dB over the gain row and an output swing of 0.25 V at every corner, and VCM at the
middle of the range that the headroom leaves at every corner.

The gates of the sizing are the gbw, gain, pm, noise and iq rows and the headroom. The slew
and boost rows are predicted and written to `sizing/ota_sizes.tsv`, but they do not gate the
sizes, because the slew testbench reads a boost of 1.04 at ss_hot where the model reads 1.30
(design review, W8 and B1).

Some values were set on the schematic, where the tables cannot give them, and the script
carries them so that `sizing/ota_sizes.tsv` stays the one source of the sizes. They are the
PMOS unit of 1 µm by 3 µm (the tail's mismatch), the stack of MP1 and the resistor RN (the
drain voltages of the pair and of the current sources, about 0.3 V and 0.38 V at tt), and the
capacitance of the junctions and switches on each output.

The supply current of the telescopic OTA counts IBIAS, the 0.5 µA branch of MN1 and MP0, and
the tail, which also carries the 0.5 µA of the PMOS cascode bias. Each copy of a current
carries the error of its mirror, the difference of the drain voltages of the copy and its
diode times gds / ID from the tables. The tail's drain voltage follows the supply, so its
error is largest at ff_hot. With BOOST low the same devices carry the same static current, so
the current is the same in both modes. The CMFB switches and capacitors draw no static
current.

The model has these parts.

| figure | telescopic | current-mirror OTA |
|---|---|---|
| GBW | gm1 / (2π · 2 · (Cdiff + Cout / 2)) | B gm1 / (2π · (Cdiff + Cout / 2)) |
| DC gain | gm1 (Rup ∥ Rdown), each side cascoded | B gm1 / (gds of the two output devices) |
| phase margin | 90° less the phase of the poles at the pair drain and the NMOS cascode source | 90° less the NMOS mirror pole and half the PMOS mirror pole |
| noise at 100 kHz | √(2 (Sid1 + Sid7)) / gm1, cascodes left out | √(2 (Sid1 + 2 Sid_n + Sid_p + (Sid_out_n + Sid_out_p) / B²)) / gm1 |
| slew rate | I_boost / (2 (Cdiff + Cout / 2)), static with the quiescent tail | B times the booster current over (Cdiff + Cout / 2) |
| supply current | IBIAS + 0.5 µA + I_tail, with mirror errors | 2 I1 (2 + B) + 0.5 µA + IBIAS |

Cout is the capacitance on each output. It counts the drains of both cascodes, the gate of the
input device, which loads the output in unity feedback, the booster's coupling capacitor in
series with its tail gate, the CMFB sensing capacitance, the junctions and switches and the
wiring. I_boost is the current of both tail devices when each gate is moved by the coupled
share of 0.25 V, the input of a 1 V differential step half-way through the slew.

These values are estimates that the layout must prove, or values read from the schematic.

| value | size | source |
|---|---|---|
| wiring on each output | 50 fF | estimate |
| CMFB sensing capacitance on each output | 50 fF | the CMFB capacitors |
| junctions and switches on each output | 75 fF | the output admittance of the schematic |
| least output swing each side of VCM | 0.25 V | a 1 V differential step |
| saturation margin of each device | 50 mV over 2 / (gm/ID) | estimate |
| booster gate time constant | 1 µs | estimate |
| sheet resistance of res_xhigh_po | 2 kΩ | estimate |

An infeasible target is an error that names the row. A topology that misses a row is reported
with its misses and left out, and when both miss, the script fails with the misses of both.

## Comparison of the topologies

Both topologies were sized with the same tables, estimates and booster model. The figures are
the worst over the seven corners, with the corner named.

| row | limit | telescopic with booster | current-mirror OTA, B = 2 |
|---|---|---|---|
| iq | ≤ 30 µA, sized to 27 µA | 26.31 µA at ff_hot | 55.5 µA |
| gbw | ≥ 6 MHz | 6.77 MHz at ss_hot | 14.2 MHz at ff_hot |
| gain | ≥ 50 dB | 59.0 dB at ff_hot | 51.7 dB at ff_hot |
| pm | ≥ 60° | 80.8° at ss_cold with 1 pF | −1.6° at ss_cold with 1 pF |
| noise | ≤ 40 nV/√Hz | 18.7 nV/√Hz at ff_hot | 39.8 nV/√Hz at ff_hot |
| slew | ≥ 10 V/µs | 6.9 V/µs at ss_hot | 27.8 V/µs at ss_hot |
| boost | ≥ 2 | 1.30 at ss_hot | 2.29 at ss_hot |
| VCM range | | 0.86 V to 1.55 V | 0.61 V to 1.59 V |

The current-mirror OTA does not fit. Its noise at 125 °C needs 6.75 µA in each input device,
because each side adds the 1/f and thermal noise of two NMOS mirror devices and a PMOS one to
the pair's, and the 5 V nfet has a large 1/f noise at 100 kHz even at L = 4 µm. Its supply
current 2 I1 (2 + B) is then above 27 µA for any B, and the long mirrors that its noise needs
put their poles below the crossover at 1 pF. With shorter mirrors the noise row fails instead.
The telescopic core is chosen, because it meets every gated row with the supply current 2.6 %
below the sizing limit of 27 µA. Neither topology's booster is shown to meet the slew and boost
rows, which stay open (design review, W8). What would meet them is not known yet. A booster
driven through source followers from the inputs, as in the study before this one, costs about
3 µA that the budget does not hold, so the candidates are a drive that stays large while the
outputs slew and a tail whose quiescent current is held by a slow loop against `vref`, which
would also remove the tail's spread over mismatch (design review, W7).

## Booster and tail reference

### The chosen design

Each NMOS current source on `vctrl` (M7, M8, ten units of 1 µm by 2 µm) has a push-pull device
beside it on the cascode source (M13, M14, 20 µm by 1 µm). The gate of M13 is coupled to INP
and that of M14 to INN through 1.25 pF (C13, C14, each four MIM units of 12.5 µm, since the MIM
array's unit is at most 20 µm) and biased through 0.93 MΩ
(R13, R14) from `vpp`, the gate of the diode MNP (2.5 µm by 1 µm), which four tail units in
series feed from `vbp` with 0.15 µA, so each push-pull device carries 1.22 µA at tt, about a
tenth of its side's bottom current, in weak inversion. A falling input raises its own side's
top current through the pair and the tail and lowers its own side's push-pull current, while
the other side's push-pull device, whose gate rises, pulls that output down by up to a few tens
of microamperes, so the bottom sources take the extra tail current and the output common mode
stays near VCM. A rising input common mode lowers the tail and raises both push-pull devices,
which pulls the output common mode back. With BOOST low a switch of 8 µm (MSB3, MSB4) holds each
push-pull gate at `vpp` and the switch to its coupling node (MSB1, MSB2) opens. The push-pull
gates' small-signal share of the pair's gm is α ≈ 0.13, so their bias resistors' noise and the
slow settling term of the coupled path stay small (design review, W15 and W17).

The tail devices (M9, M10) have 21 units of 2 µm by 2 µm a side, their gates coupled to the
inputs through 0.40 pF and 1.85 MΩ as before, with switches of 8 µm. The tail's reference is a
stack of eight PMOS units in series, each of eight in parallel (MP0), fed by eight NMOS units in
series of eight (MN1) from the IBIAS diode of eight in series of sixteen (MN0); a stack conducts
less than one unit of the same W/L, so the tail reads 24.55 µA at tt, 16 % above the W/L ratio,
and the count of tail units was set by simulation. The CMFB capacitors are 7 µm on a side
(0.098 pF), with a dummy switch on `vctrl` for each phase, driven by the complement of its clock.
`sizing/size_ota.tcl` carries these sizes as values set on the schematic (variable `drawn`), and
`sizing/booster.tcl` models the booster: the current of the tail devices and of the push-pull
devices when each input stands (1 − x)/2 of a 1 V step from its rest, summed over the output's
path from 20 % to 80 % of the step as the slew testbench reads it. At ss_hot it predicts
13.24 V/µs against 12.62 V/µs from the testbench (+4.9 %), and a boost of 2.45 against 2.25.

### Candidates

Every candidate has the input pair, the cascodes, the 2 pF load and the tail coupling of the
sizing study; the figures are those of the schematic, each the worst over the seven corners
(nominal, BOOST high and low), from Booster runs, 23 December 2026. α is the coupled gm over the
pair's, fp the pole of the coupled gate, fc the closed-loop bandwidth of the settle testbench's
stage (half the GBW), and the slow term α/(1+α) · fp/fc is a hand figure.

| candidate | sr_vus | boost_x | cm_dev_mv | iq (µA) | vocm (mV) | gbw at ss_hot (MHz) | noise at ss_hot (nV/√Hz) | tsettle at ss_hot (ns) | twake (µs) | slow term |
|---|---|---|---|---|---|---|---|---|---|---|
| A. tail coupled alone (schematic of issue 20) | 5.61 ss_hot | 1.02 ff_hot | 216 | 26.94 ff_hot | 51.6 ff_cold | 6.37 | 17.9 | 7896 | 9.5 ss_cold, none at ff_cold and ff_hot | 1.4 % measured (U2) |
| B. 6 of 23 bottom units coupled, 0.40 pF, 1.85 MΩ from vctrl | 7.79 ff_hot | 1.34 ff_hot | 119 | 27.95 ff_hot | 23.8 ss_cold | 6.71 | 17.5 | not run | 12.0 ss_cold | α 0.09, fp 187 kHz: 0.4 % |
| C. all 23 bottom units coupled, 1.25 pF, 1.85 MΩ from vctrl, tail 2/2 | 11.97 ff_hot | 2.10 ff_hot | 139 | 27.18 ff_hot | 26.6 ss_cold | 6.48 | 17.9, 0 at ff_cold | not run | 15.0 ss_cold | α 0.34, fp 57 kHz: 0.4 % |
| D. 11 units of 1/2 coupled, 0.8 pF, 1.85 MΩ from vctrl, tail 22 | 12.99 ff_hot | 2.16 ff_hot | 149 | 28.36 ff_hot | 31.1 ff_cold | 6.77 | 23.2 | not settled | 13.0 ss_cold | α 0.4, fp 100 kHz: 0.8 % |
| E. as D with 1.25 pF, 0.46 MΩ, stacks of 8, tail 21 | 13.00 ff_hot | 2.17 ff_hot | 139 (ff_hot) | 27.62 ff_hot (ff_hot only) | 7.8 (ff_hot only) | 6.62 | 23.4, 49.9 at tt with linear resistors | 9756 | not run | α 0.4, fp 266 kHz: 2.2 % |
| F. push-pull 20/1 at 1.22 µA from vpp, 1.25 pF, 1.85 MΩ, stacks of 8, tail 21 | 12.62 ss_hot | 2.19 ff_hot | 185 (ss_cold) | 27.84 ff_hot | 23.8 ss_cold | 6.61 | 23.3, 26.3 at ff_hot with linear resistors | 7811 at tt_cold only; with a phase of 40 µs, 6563 to 12622 at five corners and not settled at ss_cold and ss_hot | 12.5 ss_cold | α 0.13, fp 67 kHz: 0.23 % |
| G. chosen: as F with R13 and R14 halved to 0.93 MΩ | 12.60 tt_hot | 2.16 ff_hot | 186 (ss_cold) | 27.84 ff_hot | 24.2 ss_cold | 6.62 | 23.3 | with a phase of 40 µs, 12160 (ss_cold 14062, ff_cold 7553); 5 of 7 corners within 20 µs | 12.5 ss_cold | α 0.13, fp 134 kHz: 0.46 % |

F was chosen in the fifth step and G in the sixth (Placement runs, 23 December 2026), because
F's settling could not be read at ss_cold and ss_hot even with the phase held for 40 µs: there
its slow term decays with about 4.6 µs and still leaves 0.21 mV against a band of 0.14 mV at
20 µs, the bias resistors' 1.85 MΩ with the coupling capacitor. Halving R13 and R14 halves that
time constant, G settles within a 40 µs phase at every corner, and its boost falls from 2.19
to 2.16. With linear resistors of the ff_hot values the noise testbench at ff_hot reads
25.78 nV/√Hz against 25.46 nV/√Hz for F, and the white floor less its 1/f part 20.83 nV/√Hz
against 19.67 nV/√Hz, noise that the sign-off leaves out.

A is missed on slew, boost and vocm. B's push-pull share is too small for the boost. C and D
meet slew and boost, but every bottom device is coupled, so α is large: D's slow term of 0.6 %
decays with 3.9 µs and leaves the output 0.8 mV off in the second half of the settle phase, and
a smaller resistor (E) settles in 9.8 µs but carries its noise, which ngspice leaves out of the
kit's resistors, to 49.9 nV/√Hz (design review, W15). Biasing the push-pull gates from `vctrl`
also coupled `vctrl` to the inputs and raised the static slew rate (W16). F keeps α small with
weak-inversion push-pull devices, whose current still rises steeply with their gate, and biases
them apart from `vctrl`. The noise figures of A to D and of the sign-off are those of the kit's
resistors and leave out the resistors' noise; the tail's resistors, whose noise is common mode,
add little. C's noise testbench printed 0 nV/√Hz at ff_cold, which was not traced; the chosen
design prints 17.9 nV/√Hz to 23.3 nV/√Hz over the corners.

### Margins

The aim is 10 % of margin on every row. The chosen design's worst figure of each row on the
schematic, and its margin (Placement runs, 23 December 2026):

| row | limit | worst | where | margin |
|---|---|---|---|---|
| iq | ≤ 30 µA | 27.84 µA | ff_hot | 7.2 % |
| iq_mc_ff_hot | ≤ 30 µA | 28.30 µA | ff_hot, sample 24 | 5.7 % |
| vocm | ≤ 50 mV | 24.20 mV | ss_cold | 52 % |
| vocm_mc | ≤ 50 mV | 7.57 mV | tt, sample 9 | 85 % |
| gain | ≥ 50 dB | 59.87 dB | ff_hot | 20 % |
| gbw | ≥ 6 MHz | 6.616 MHz | ss_hot | 10.3 % |
| gbw_mc_ss_hot | ≥ 6 MHz | 6.496 MHz | ss_hot, sample 29 | 8.3 % |
| pm | ≥ 60° | 82.55° | ss_cold, 1 pF | 38 % |
| noise | ≤ 40 nV/√Hz | 23.30 | ss_hot | 42 % |
| slew | ≥ 10 V/µs | 12.60 V/µs | tt_hot | 26 % |
| slew_mc_ss_hot | ≥ 10 V/µs | 12.01 V/µs | ss_hot, sample 25 | 20 % |
| boost | ≥ 2 | 2.159 | ff_hot | 8.0 % |
| offset | ≤ 3 mV | 2.477 mV, sigma of 30 samples | tt | 17 % |

The noise figure is that of the kit's resistors, which ngspice leaves noiseless (design review,
W15); with linear resistors the noise testbench reads 25.78 nV/√Hz at ff_hot, 36 % under the
limit.

The aim is not reached on iq, iq_mc_ff_hot, gbw_mc_ss_hot and boost. One percent of tail current
moves about one point of margin between iq and gbw (architecture, OTA), and the tail of 21 units
a side balances them; 22 units read 6.77 MHz at ss_hot and 28.36 µA at ff_hot (candidate D).
The boost would rise with the push-pull devices deeper in weak inversion or with larger
coupling capacitors, at the cost of area and wake-up.

The settle testbench of the sign-off holds the phase for 20 µs. With a phase of 40 µs
(`signoff sim signoff/ota.toml settle --schematic --at tamp=40u`, Placement runs, 23 December
2026) the chosen design settles at every corner, in 7553 ns at ff_cold to 14062 ns at ss_cold
and 9810 ns at tt, and the slow term of the coupled paths sets that time: at ss_hot the error
decays with about 2.2 µs from 10 mV at 1 µs. Within 20 µs it settles at five corners and not at
ss_cold and ss_hot. The settle stretch row of 250 ns is missed by far at every corner.

### Tail current over mismatch

The supply current over 30 samples at ff_hot, which follows the tail, spread with a sigma of
1.67 µA (6.6 % of the tail) with the tail's reference of one unit, 0.50 µA with stacks of 4 in
series (candidate D) and 0.29 µA with stacks of 8 (F, over the first 41 samples of the run of
300). GBW at ss_hot over 30 samples spread
with a sigma of 0.343 MHz (5.4 %) before and 0.0665 MHz (1.0 %) after, 0.0677 MHz over 300
samples. The chosen design G reads the same over 300 samples at ss_hot (Placement runs,
23 December 2026): every sample meets gbw_mc_ss_hot, the worst at 6.401 MHz with a sigma of
0.0677 MHz, and slew_mc_ss_hot, the worst at 12.01 V/µs, and over 300 samples at ff_hot every
sample meets iq_mc_ff_hot, the worst at 28.51 µA with a sigma of 0.289 µA.

## Predicted and simulated figures

This section compares the predictions with the schematic of the sizing study, before the
booster's redesign. For the chosen design the sizing script's predictions are in
`sizing/ota_sizes.tsv` and its simulated figures in Booster and tail reference, Margins; the
predicted slew at ss_hot is 4.9 % above the testbench's, the predicted GBW at ss_hot 6.835 MHz
against 6.612 MHz (+3.4 %) and the predicted iq at ff_hot 27.48 µA against 27.84 µA (−1.3 %).

The sizes are in `sizing/ota_sizes.tsv`, a generated file that lists W, L, units, the current
and gm/ID at tt of every device, the booster and CMFB capacitors and resistors, and the
predicted figures with the corner where each binds. The quiescent tail is 24 µA at tt, each
input device carries 11.75 µA, and VCM is 1.20 V.

The simulated figures are those of `signoff run signoff/ota.toml` on the schematic netlist
in the CI run recorded in Clocked testbench runs, 22 December 2026: the ac, noise, slew and
quiescent testbenches at every corner, the ac testbench over 30 mismatch samples at tt and at
ss_hot, the slew testbench over 30 at ss_hot and the quiescent testbench over 30 at tt and at
ff_hot, each figure the worse of BOOST high and BOOST low. The quiescent current is read with
the CMFB clocks running, and it is 0.6 µA above the 26.31 µA of an operating point with the
clocks held at ff_hot, mostly the current of the clock gates.

| row | predicted | corner | simulated | corner | difference |
|---|---|---|---|---|---|
| gain | 59.0 dB | ff_hot | 60.4 dB | ff_hot | +2.3 % |
| gbw | 6.77 MHz | ss_hot | 6.37 MHz | ss_hot | −6.0 % |
| pm | 80.8° | ss_cold, 1 pF | 82.0° | ss_cold, 1 pF | +1.5 % |
| noise | 18.7 nV/√Hz | ff_hot | 17.9 nV/√Hz | ss_hot | −4.4 % |
| iq | 26.31 µA | ff_hot | 26.94 µA | ff_hot, clocks running | +2.4 % |
| vocm | | | 51.6 mV | ff_cold | |
| slew | 6.92 V/µs | ss_hot | 5.61 V/µs | ss_hot | −19 % |
| static slew | 5.34 V/µs | ss_hot | 5.39 V/µs | ss_hot | +0.9 % |
| boost | 1.30 | ss_hot | 1.04 | ss_hot | −20 % |
| gain_mc | | | 65.8 dB | tt, sample 21 | |
| gbw_mc | | | 6.45 MHz | tt, sample 2 | |
| pm_mc | | | 82.0° | tt, 1 pF, sample 3 | |
| vocm_mc | | | 45.0 mV | tt, sample 12 | |
| gbw_mc_ss_hot | | | 5.28 MHz | ss_hot, sample 2 | |
| slew_mc_ss_hot | | | 4.65 V/µs | ss_hot, sample 2 | |
| iq_mc_ff_hot | | | 29.97 µA | ff_hot, sample 21 | |

The simulated figures at every corner are these.

| corner | gain (dB) | GBW (MHz) | PM 1 pF (°) | PM 2 pF (°) | noise (nV/√Hz) | 1/f corner (kHz) |
|---|---|---|---|---|---|---|
| tt | 66.5 | 8.09 | 82.3 | 85.8 | 14.5 | 47.0 |
| tt_cold | 69.2 | 9.45 | 82.3 | 85.7 | 12.6 | 62.6 |
| tt_hot | 61.3 | 6.59 | 82.6 | 86.0 | 17.5 | 34.4 |
| ss_cold | 69.9 | 9.25 | 82.0 | 85.6 | 12.7 | 62.9 |
| ss_hot | 61.8 | 6.37 | 82.4 | 85.8 | 17.9 | 35.1 |
| ff_cold | 68.4 | 9.57 | 82.6 | 85.9 | 12.5 | 62.2 |
| ff_hot | 60.4 | 6.76 | 82.8 | 86.1 | 17.1 | 34.0 |

The clocked testbenches read these figures at every corner. The slew testbench prints the
slower edge, the largest excursion of the output common mode from VCM during either step and
the peak supply current of either mode. The slew figures are those of the repaired servo, which
holds the output common mode within 0.006 mV of VCM before the step, in the runs recorded in Servo
repair runs, 22 December 2026; with the servo of 1 TΩ and a gain of 1e3 the common mode sat up
to 476 mV above VCM before the step at ff_hot, and the excursion read 690 mV there (design
review, V1).

| corner | slew (V/µs) | static slew (V/µs) | boost | common-mode excursion (mV) | peak current (µA) | IQ (µA) | output common-mode error (mV) |
|---|---|---|---|---|---|---|---|
| tt | 5.81 | 5.47 | 1.06 | 225 | 34.2 | 26.12 | 27.2 |
| tt_cold | 5.97 | 5.44 | 1.10 | 241 | 36.9 | 25.90 | 29.1 |
| tt_hot | 5.68 | 5.50 | 1.03 | 208 | 32.5 | 26.43 | 29.2 |
| ss_cold | 5.98 | 5.33 | 1.12 | 157 | 33.2 | 25.32 | 12.7 |
| ss_hot | 5.61 | 5.39 | 1.04 | 191 | 32.3 | 25.88 | 14.8 |
| ff_cold | 6.00 | 5.55 | 1.08 | 250 | 36.0 | 26.45 | 51.6 |
| ff_hot | 5.73 | 5.59 | 1.02 | 216 | 32.9 | 26.94 | 49.9 |

The predicted figures at every corner are these.

| corner | gain (dB) | GBW (MHz) | PM 1 pF (°) | PM 2 pF (°) | noise (nV/√Hz) | slew (V/µs) | static slew (V/µs) | boost | IQ (µA) | swing above VCM (V) | swing below VCM (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 66.4 | 8.84 | 82.4 | 85.8 | 14.2 | 7.8 | 5.35 | 1.45 | 25.63 | 0.66 | 0.71 |
| tt_cold | 69.1 | 10.33 | 82.9 | 86.1 | 12.3 | 8.5 | 5.35 | 1.59 | 25.34 | 0.83 | 0.78 |
| tt_hot | 60.2 | 7.04 | 81.7 | 85.4 | 17.8 | 7.1 | 5.35 | 1.33 | 25.93 | 0.39 | 0.59 |
| ss_cold | 68.9 | 11.45 | 80.8 | 84.9 | 13.1 | 8.2 | 5.36 | 1.53 | 24.65 | 0.73 | 0.78 |
| ss_hot | 61.1 | 6.77 | 82.0 | 85.5 | 17.7 | 6.9 | 5.34 | 1.30 | 25.47 | 0.42 | 0.59 |
| ff_cold | 68.7 | 11.16 | 82.3 | 85.7 | 12.2 | 8.7 | 5.36 | 1.62 | 25.82 | 0.80 | 0.78 |
| ff_hot | 59.0 | 7.12 | 81.2 | 85.1 | 18.7 | 7.2 | 5.35 | 1.34 | 26.31 | 0.38 | 0.59 |

Every prediction of the gated rows lies within 20 % of the schematic. The GBW is 6.0 % low
because the schematic behaves as if each output carried 0.78 pF where the model counts 0.49 pF.
An ac run of the schematic with the inputs driven found 0.34 pF on each input, which the model
counts, and 0.25 pF on each output with the CMFB capacitors of 0.1 pF that the design then had,
of which the model counted 0.16 pF, and the rest has not been found. The static slew rate
agrees within 1 % (0.2 % about the operating point that the earlier servo left off VCM,
design review, V1), which holds the model's load and the testbench's reading of the
rate to each other. The boosted slew and the boost lie at the edge of the band, because the booster does
not do what the model assumes. Its tail gates follow the input common mode, which in unity
feedback carries the output common mode, and the NMOS sources cannot take the extra current, so
the output common mode runs away during the step (design review, W8 and B1).

As a hand check of the GBW at ss_hot, the pair carries 11.75 µA at 16.3 /V, so gm1 =
191.1 µS. Each output carries 492.0 fF, so the load is 2 pF + 0.246 pF = 2.246 pF, and
gm1 / (2π · 2 · 2.246 pF) = 6.77 MHz, the value the script prints.

The GBW row at ss_hot and the iq row at ff_hot bind against each other, as the architecture
expected. The schematic meets the GBW at ss_hot by 6.1 %, the least margin of the gated rows,
and the layout parasitics that the estimates do not cover will take part of it, so the wiring
on the outputs, the CMFB capacitors and the drains of the input pair are kept small in the
layout, and the extracted GBW at ss_hot is the first figure to watch. The 1/f corner misses its
stretch row of 10 kHz at every corner (34 kHz to 63 kHz).

## Settling and offset

The settle testbench runs the OTA as a switched-capacitor gain stage with Cs = Cf = 1 pF and
2 pF between the outputs, BOOST high and the CMFB clocks running. The reset phase charges the
feedback capacitors so that the differential output starts at −0.6 V, and the amplification
phase steps it to +0.6 V, inside the range of ±0.64 V where a dc sweep in unity feedback held
the gain row at ss_hot, ff_hot and tt_hot (±1.21 V at tt, ±1.49 V at ss_cold and ff_cold). These
figures are from `signoff sim` runs of the schematic recorded in Settling and offset runs,
22 December 2026.

| corner | tsettle (ns) | static error (mV) |
|---|---|---|
| tt | 6367 | −1.95 |
| tt_cold | 6324 | −1.35 |
| tt_hot | 6395 | −4.48 |
| ss_cold | 7845 | −1.49 |
| ss_hot | 7896 | −4.82 |
| ff_cold | 5012 | −1.33 |
| ff_hot | 5072 | −4.47 |

The settle stretch row of 250 ns is missed at every corner, worst at ss_hot. The fast part of
the step is over within about 0.5 µs, but about 1.4 % of the step then decays with a time
constant of 1.35 µs (at tt, 12 mV from the final value at 0.5 µs, 3.8 mV at 2 µs and 0.86 mV at
4 µs). This is the slow term of a coupled differential path (design review, U2): the booster
couples the tail gates to the inputs through its capacitors of 0.40 pF and biases them through
1.85 MΩ, and 1.35 µs is that resistance with 0.73 pF, the coupling capacitor and the gate of the
tail device. The static error follows the dc gain at the end of
the step, as 0.6 (A / (1 + A)) / (1 + 2 / A) for an ideal stage, and is largest at the hot
corners, where the gain at ±0.6 V is lowest. Each edge of the CMFB clocks moves the differential
output by up to 7.4 mV at tt with the outputs 0.6 V apart (design review, W13).

The offset testbench holds the OTA in unity feedback with the clocks running and prints the
larger 10-period mean of the differential output of both BOOST modes, with its sign. Over the 30
samples at tt its sigma is 2.17 mV against the stretch limit of 3 mV, from −4.00 mV to +4.03 mV.
The kit draws one threshold shift for each device, of A_VT / √(W L m) with A_VT = 12 mV µm for
the pfet and 8.2 mV µm for the nfet, and no mismatch of the current factor. The pair of 12 units
of 20 µm by 0.5 µm then gives 1.10 mV a device and the NMOS sources of 23 units of 1 µm by 4 µm
0.86 mV, referred to the input by gm7/gm1 = 105 µS / 239 µS, so

σ(Vos) = √(2 · 1.10² + 2 · (0.44 · 0.86)²) mV = √(2.40 + 0.28) mV = 1.64 mV,

of which the cascodes, degenerated by the devices below them, add 0.01 mV. The 30 samples read
32 % above this, because their pair draws have a sample sigma of 2.01 mV where 1.55 mV is
expected, and the formula applied to the draws of the same 30 samples gives 2.12 mV, 2.3 % from
the testbench. Over the 300 samples of `make mc` the sigma is 1.75 mV, 6.5 % above the hand
figure (Mismatch rows over 300 samples).

## Lowest working supply

The lowest supply, in steps of 50 mV, at which the gain row holds in the ac testbench and the
output common mode stays within 50 mV of VCM in the quiescent testbench, with VCM at 1.2 V, at
each corner's process and temperature, on the chosen schematic (Booster runs, 23 December 2026;
the figures of the schematic before the booster's redesign are in Settling and offset runs,
22 December 2026):

| corner | lowest supply | gain there (dB) | common-mode error there (mV) | 50 mV lower | before the redesign |
|---|---|---|---|---|---|
| tt | 2.30 V | 64.6 | 43.0 | 52.5 mV | 2.25 V |
| tt_cold | 2.40 V | 68.4 | 50.0 | 60.8 mV | 2.35 V |
| tt_hot | 2.10 V | 54.9 | 40.6 | 55.9 mV | 2.10 V |
| ss_cold | 2.45 V | 69.5 | 48.4 | not settled in 10 windows | 2.50 V |
| ss_hot | 2.15 V | 57.3 | 40.2 | 56.5 mV | 2.15 V |
| ff_cold | 2.40 V | 67.1 | 46.4 | 50.8 mV | 2.25 V |
| ff_hot | 2.05 V | 51.5 | 40.2 | 54.4 mV | 2.00 V |

The common mode sets the limit at every corner; the gain row holds at every supply that was
run except at ff_hot below 2.00 V (49.4 dB at 1.95 V). ss_cold needs 2.45 V, ff_cold and tt_cold
2.40 V, so the POR's falling threshold must lie above 2.45 V. Only the 50 mV step below each
figure and the steps above it were run. A lower VCM was not run; it would move the inputs,
which follow the output common mode in feedback, down and give the PMOS tail and input pair
more room under VDD, and it would take the same room from the NMOS cascodes and sources under
the outputs.

## Power-down

With PD high every current source is off and every node is driven (`make check-pd` passes at
every corner, Placement runs, 23 December 2026): PD pulls each cascode source (M11, M12) and the
middle node of each CMFB clock gate (MNA3, MNB3) to VSS and the tail node to VDD (MS7), through
which the input pair, then on, holds its drains. With PD high and the clocks running the supply
current of the schematic is at most 3.83 nA (ff_hot) against the stretch limit of 100 nA, and
after PD falls the supply current and the output common mode, as means over whole clock
periods, settle in 8.0 µs to 12.5 µs (ss_cold) in the slower BOOST mode (Placement runs,
23 December 2026), against the stretch limit of 5 µs. With the clocks stopped the common-mode
loop is open and the outputs run towards VDD, 1.4 V to 2.1 V in 20 µs on the schematic of
Power-down runs, 22 December 2026, so the clocks must run whenever PD is low.

## Noise formula check

`checks/noise_formula.tcl` (`make check-noise`) runs the noise testbench's set-up on the
schematic netlist, where every device keeps its name, reads the gm, current, voltages and gate
capacitance of M1, M2, M7, M8, M13 and M14 with `@m…[gm]`, and sums their thermal noise
4 k T γ gm with γ = 2/3. The push-pull devices M13 and M14 add the noise of their bias resistors
R13 and R14 through the RC divider of their gates, 4 k T R / (1 + (f / fp)²) at the gate with
fp = 1 / (2π R (C + Cgg)), and their share of the signal, gm · C / (C + Cgg) · j(f / fp) / (1 +
j f / fp), to the pair's gm; the sum is referred to the differential input through that gm. R
is the kit's body value of the drawn length with a sheet of 2 kΩ, C the drawn MIM capacitor at
2 fF/µm². The check compares the floor with `.noise` at 100 kHz less the 1/f contributions of
the core and tail devices, and the two must agree within 20 %. The cascodes are left out,
because the pair's and current sources' output resistances degenerate them, the tail and its
coupling resistors because their noise is common mode, and the switches in series with the
push-pull gates (8 µm wide, a few kΩ against 0.93 MΩ) because their share is under 1 %.

The body of the kit's res_xhigh_po is a resistor whose value depends on its own voltage, which
ngspice turns into a behavioural source without thermal noise (design review, W15). `.noise`
with the kit's resistors therefore leaves out every xhigh_po resistor's noise, and so does the
noise testbench of the sign-off. The check runs `.noise` on a copy of the netlist in which each
xhigh_po resistor is a linear resistor of the kit's body and head values at the corner, whose
noise ngspice gives (`--resistors kit` keeps the kit's resistors).

| corner | formula (nV/√Hz) | `.noise` with linear resistors, less 1/f (nV/√Hz) | difference |
|---|---|---|---|
| tt | 16.70 | 17.12 | −2.4 % |
| ss_hot | 19.13 | 19.04 | +0.5 % |

With the kit's resistors `.noise` reads 10.82 nV/√Hz at tt and the formula is 48.5 % above it
(`noise_formula-5.1`). The bias resistors of the push-pull gates carry about half of the white
noise power at tt, so a formula that leaves the coupled path out reads 28 % low and fails,
while one that leaves out the input pair, now about 30 % of the power, reads 15 % low and
passes (`noise_formula-3.2`, a listed miss). The table is from `make check-noise` on the
chosen schematic with R13 and R14 of 0.93 MΩ (Placement runs, 23 December 2026), the rest of
this paragraph from the schematic of Booster runs, 23 December 2026, with 1.85 MΩ.

