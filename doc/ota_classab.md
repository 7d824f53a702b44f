# ota_classab datasheet (draft)

This page holds the conditions of use of the OTA. Its figures come at step 11 of the order of
work from the sign-off run named there; until then the figures of the schematic are in the OTA
sizing page and in the run records under `runs/`.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.3 V nominal, 3.0 V to 3.6 V |
| INP, INN | input | differential input, common mode at VCM |
| OUTP, OUTN | output | differential output |
| VCM | input | output common-mode reference, 1.2 V |
| IBIAS | input | 1 µA into the pin, from which every bias is derived |
| PHI1, PHI2 | input | non-overlapping 2 MHz CMFB clocks |
| BOOST | input | high for the boosted tail, low for the static tail |
| PD | input | high for power-down |

The CMFB control net `vctrl` is labelled in the top cell for testbenches.

## Conditions of use

- PHI1 and PHI2 must run whenever PD is low, and PD must be raised before they stop. The
  common-mode feedback is a switched-capacitor loop: with both clocks stopped low its control
  net `vctrl` is held by nothing, the loop is open, and the output common mode runs towards a
  rail. The power-down testbench prints this as `cm_drift_mv`, the output common mode 20 µs
  after the clocks stop less its mean over the last clock period: 1772 mV at tt and 2071 mV at
  ff_hot on the schematic (Power-down runs, 22 December 2026), against the vocm row's 50 mV.
- With PD high no current source conducts and every node is driven: the outputs and both
  plates of every CMFB capacitor are held at VCM, `vctrl` at VSS and the tail node at VDD. The
  block holds the IBIAS pin at VSS, so the bias source may stay connected.
- After PD falls the block needs its wake time before its figures hold. The boosted slew rate
  needs longer than the wake of the wake row: at ss_hot with BOOST high, a step 13 µs after PD
  falls slews below the slew row.
- The inputs' common mode must equal VCM, as in every testbench. With the inputs 0.4 V below
  VCM the OTA has no gain at 125 °C. Other input common modes have not been characterised.
- The lowest supply at which the gain row and the output common mode hold with VCM at 1.2 V is
  2.00 V (ff_hot) to 2.50 V (ss_cold) on the schematic; a supervisor's falling threshold must
  lie above it (OTA sizing page, Lowest working supply).
