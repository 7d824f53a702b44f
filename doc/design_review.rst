Design review
=============

This table lists the findings of the design reviews of the plan with the
failing case, the fix that the plan now makes and the test, locked
specification row or run that covers each. R1 to R13 are described in Design
review of the plan, Findings, S1 to S5 in Design review of the plan, Review of
the revision, and B1, T1 and T2 in Design review of the plan, Review of the
third revision. C1 to C3 are the three cases of the second review. P1 to P4
are the findings of the review of the first step, which drew a random set of
legal primitive parameters and read the project's files, and W1 is a finding
of the work of the second step. W2 to W5 are findings of the work of the
third step, the gm/ID tables and the OTA sizing study, W6 to W9 of the
fourth, the OTA schematic and its ac and noise testbenches, and W10 and W11
of the first part of the fifth, the slew and quiescent testbenches. V1 and
U2 are described in Design review of the plan, Review of the fourth
revision, and T4 in its Review of the third revision. W12 is a finding of
the repair of V1, W13 of the settling testbench, and W14 of the check of
the power-down state. T3, U1, U3 and U4 are described in Design review of
the plan, Review of the third revision (T3) and Review of the fourth
revision. W15 to W18 are findings of the redesign of the booster and the
tail reference, the fourth part of the fifth step. T5 is described in Design
review of the plan, Review of the third revision, and W19 to W22 are
findings of the placement of the OTA, the sixth step. W23 is a finding of a
reading of the OTA's documents against its testbenches.

The steps are those of the architecture, Order of work. The project is in
step 6, the OTA is placed but not routed, and the covering tests of the
routed layouts and of the POR are not built yet. A part that is not built yet stays on the pending list in
``signoff/pending`` until the step that brings its test, in rows narrowed
from its locked row (for example one ``ota:spec`` row for each OTA row of
the specification, and an ``ota:spec:ROW/schematic`` row where the
schematic misses the row).

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. OTA current budget
     - The cross-mirror OTA would draw about 33 µA against the limit of the
       iq row, because the budget left out the two transfer branches, IBIAS
       and the bias.
     - serious
     - The architecture gives the budget of each candidate topology, and
       ``sizing/size_ota.tcl`` must leave 10 % of the 30 µA.
     - The tests ``size_ota-4.1`` to ``size_ota-4.4`` in
       ``tests/size_ota.test`` hold the script's supply current to the
       budget formula of each topology (27.9 µA for the current-mirror OTA
       at I1 = 3.3 µA and B = 2), and ``size_ota-6.3`` fails a limit that
       leaves too little current. The sizing predicts 26.31 µA at ff_hot
       for the chosen telescopic core. Step 5 brings the iq row on the
       schematic, and the OTA stays in ``signoff/pending`` under its
       ``ota:spec`` rows until then.
   * - R2. GBW formula of the cross-mirror OTA
     - The sizing would take GBW wrong by a factor of two and aim at about
       165 µS where about 106 µS gives 6 MHz, which spends current that the
       iq row does not allow.
     - serious
     - The architecture gives the GBW formula of each candidate topology.
     - The sizing script uses the formula of each topology, and the test
       ``size_ota-5.1`` holds its predicted GBW at ss_hot to the hand
       formula from its gm and capacitances within 1 %. The tests
       ``bench_ota-1.*`` hold the ac testbench on a behavioural two-pole
       model to its hand-computed gain, GBW and phase margin within 2 %,
       and a planted factor of 2π, a swapped injection and a swapped sign
       leave that band. The gbw row is met on the schematic at every
       corner (6.37 MHz at ss_hot, 6.0 % below the sizing's prediction)
       and stays in ``signoff/pending`` until the layout exists.
   * - R3. Noise estimate at the wrong current and temperature
     - With the input devices at 2.6 µA the OTA would give about
       44 nV/√Hz at 125 °C against the limit of the noise row.
     - serious
     - The sizing script sets the input pair current from the noise row at
       125 °C before anything else.
     - ``sizing/size_ota.tcl`` finds the input current from the noise row at
       the three corners of 125 °C before anything else, with the noise of
       the PDK's model from the gm/ID tables. It predicts 18.7 nV/√Hz at
       ff_hot for the telescopic core, and it rules out the current-mirror
       OTA, whose noise needs 6.75 µA in each input device. The noise row
       is met on the schematic at every corner (17.9 nV/√Hz at ss_hot),
       and ``checks/noise_formula.tcl`` (tests ``noise_formula-1.*``)
       holds the white floor from the gm of M1, M2, M7 and M8 to
       ``.noise`` within 20 % at tt and ss_hot. The row stays in
       ``signoff/pending`` until the layout exists.
   * - R4. Phase margin where it binds
     - At ff_cold with 1 pF the crossover rises to between about 18 MHz and
       29 MHz while the mirror poles are not placed, so the pm row could
       fail there.
     - serious
     - The sizing script checks phase margin at ff_cold with 1 pF, and the
       pm_mc row is also held at 1 pF.
     - The sizing script chooses the cascodes from the phase margin at
       ff_cold with 1 pF and predicts the margin at every corner with 1 pF
       and 2 pF (80.8° at ss_cold with 1 pF for the telescopic core, −1.6°
       at ss_cold for the current-mirror OTA, whose long mirrors put their
       poles below the crossover). The pm row is met on the schematic at
       1 pF and 2 pF at every corner (82.0° at ss_cold with 1 pF), and
       the pm_mc row with 1 pF and 2 pF in all 30 mismatch samples. Both
       stay in ``signoff/pending`` until the layout exists.
   * - R5. Headroom at ss_cold
     - A PMOS input pair at 3.0 V and ss_cold with VCM above about 1.5 V
       would push its tail out of saturation, so the rows at ss_cold would
       fail.
     - serious
     - The sizing script checks headroom at ss_cold with 3.0 V, and the
       sizing table records the range of VCM.
     - ``sizing/ota_sizes.tsv`` records the range of VCM that the headroom
       leaves at every corner, 0.86 V to 1.55 V, and the chosen VCM of
       1.20 V, which the testbenches use. The gain, gbw, pm and noise rows
       are met at ss_cold on the schematic, and step 5 brings the
       quiescent and slew testbenches there.
   * - R6. Noise guard
     - The fully-on CMFB switches carry the negative thermal noise that the
       PDK gives them, so a guard that discards any negative contribution
       would void every noise run, and ngspice 45 rejects the planned
       ``meas`` on a noise analysis.
     - serious
     - The noise testbench holds both clocks low, the signal path contains
       no switch that is on, the guard fails a run only when the negative
       contributions exceed 1 % of the noise power, and the values are read
       with ``let`` and ``echo``.
     - Not built yet. Step 4 brings the noise row and a planted on-switch
       in the signal path that the guard must catch. The OTA stays in
       ``signoff/pending`` under its ``ota:spec`` rows until then.
   * - R7. CMFB charge at start-up and in power-down
     - ``vctrl`` has no DC path at the start of a clocked transient and
       floats in power-down, so every wake-up and every release of RESET
       would start from an arbitrary state.
     - serious
     - In power-down ``vctrl`` is pulled to its rail and both plates of
       every CMFB capacitor and the outputs are held at VCM, and every
       clocked testbench starts with PD high for 2 µs.
     - Not built yet. Step 5 brings the quiescent, pd and settle
       testbenches and the wake row. The OTA stays in ``signoff/pending``
       under its ``ota:spec`` rows until then.
   * - R8. Magic gencell call
     - ``magic::gencell`` prints the errors of ``NAME_check`` and draws
       anyway with exit status 0, so a bad parameter would give a wrong
       cell from a script that passes.
     - serious
     - Cells are placed with ``lathecells::make``, which runs the check
       outside any ``catch``, names the cell, exits non-zero on a bad
       parameter and writes no ``.mag``. ``NAME_convert`` and
       ``NAME_dialog`` keep the parameter dialog working.
     - The tcltest cases in ``tests/primitives.test``, ``tests/mirror.test``,
       ``tests/mimarray.test`` and ``tests/ladder.test`` that give each
       primitive every parameter one step past its limit through
       ``lathecells::make`` and expect a non-zero exit and no ``.mag``.
   * - R9. Mirror with one output
     - Two mirror instances that share an input would put two diodes in
       parallel, which halves every output and fails LVS against a
       one-diode schematic.
     - serious
     - The mirror takes a list of ratios and has the ports OUT1 to OUTn.
     - The two-output sweep cells ``cm_n_w2_l2_cw2_cl1_m1x4x1`` and
       ``cm_p_w3_l2_cw6_cl6_m1x2x3`` in the drc, lvs and pex checks of
       ``signoff/primitives.toml``, and the cm_ratio row on the first of
       them at every corner.
   * - R10. xschem netlist without a live top subcircuit
     - ``xschem -n -s -q -x`` leaves ``top_is_subckt`` at 0 and writes the
       top level as a comment, so LVS and every testbench would find no
       ``ota_classab``.
     - serious
     - The command sets ``top_is_subckt 1`` and names the output.
     - Not built yet. Step 4 brings the OTA schematic and the test that its
       ``.subckt`` line exists and carries the port order of the symbol.
       The OTA stays in ``signoff/pending`` under its ``ota:spec`` rows and its symbol
       under ``views:ota:symbol`` until then.
   * - R11. Negative POR times
     - A fast circuit would print a negative release or detect time, which
       signoff fails although the figure meets its only limit, and the
       10 ms ramp, the returning dips and the reset pulse row were missing.
     - serious
     - Every time is measured from the start of the supply event, the ramps
       run at 10 µs, 1 ms and 10 ms, and the dips to 2.2 V and 0.5 V return.
     - Not built yet. Step 9 brings the ramp and brownout testbenches with
       the release, detect, recover, dip_pulse, false_release_rise and
       false_release_fall rows. The POR stays in ``signoff/pending`` under
       its ``por:spec`` rows until then.
   * - R12. CI budget
     - About 170 clocked decks, the faults, DRC, LVS and extraction would
       not end within the 60 minutes on two cores that the statement of
       work allows.
     - serious
     - CI records the time of each testbench in ``runs/``, clocked
       testbenches are bounded by a count of periods, ``.save`` holds only
       the measured nets, and each fault uses the cheapest row that catches
       it.
     - The CI times recorded in ``runs/`` at every landing.
   * - R13. OTA layout in one step
     - Placement, rings, routing, a clean DRC, LVS, the closure of the
       binding rows over corners and mismatch and the LEF would not fit one
       issue of three hours with its flow runs.
     - serious
     - The order of work splits the OTA layout into placement and DRC,
       routing and LVS, and closure with the LEF.
     - Not built yet. Steps 6, 7 and 8 bring the OTA layout, and their
       issue sizes cover it. The OTA stays in ``signoff/pending`` under
       its ``ota:spec`` rows, its ring check under ``checks:rings:ota`` and its LEF
       under ``views:ota:lef`` until then.
   * - S1. POR hysteresis and current as binding rows
     - A POR that drew 4.3 µA at ff_hot would have blocked the release of
       the block, although the statement of work makes the current and the
       hysteresis stretch rows and neither is needed to catch a moved
       divider tap.
     - serious
     - The hysteresis_window and iq_2ua rows are stretch rows only, and the
       vrise and vfall windows stay binding.
     - The locked POR limits, which mark hysteresis_window and iq_2ua as
       stretch and hold vrise and vfall as binding. The POR testbenches are
       not built yet. Step 9 brings the ramp and quiescent testbenches and
       the divider-tap fault that the vrise row must catch. The POR stays in
       ``signoff/pending`` under its ``por:spec`` rows and the fault under
       ``faults:por:divider_tap`` until then.
   * - S2. Wake figure
     - Power-down held the outputs at VCM, so the old wake condition of an
       output within 1 % of VCM was true at once and the wake figure read 0
       at every corner.
     - serious
     - Wake-up runs until the supply current is within 10 % of its
       quiescent value and the output common mode stays within 50 mV of
       VCM. Power-down pulls ``vctrl`` to its rail and holds both plates of
       every CMFB capacitor at VCM.
     - Not built yet. Step 5 brings the pd testbench with the wake and
       pd_leakage rows. The OTA stays in ``signoff/pending`` under
       its ``ota:spec`` rows until then.
   * - S3. Device gm in the noise testbench
     - signoff renumbers the devices of an extracted netlist, so a deck that
       reads ``@m…[gm]`` would void the sign-off run, and a formula from the
       gm of the pair alone reads about 34 % low.
     - serious
     - The noise deck names no device, and the noise formula check is a
       test of its own on the schematic netlist with the gm of every device
       in the signal path.
     - Not built yet. Step 4 brings the noise formula check on the
       schematic netlist, and step 8 the noise row on the extracted
       netlist. The check stays in ``signoff/pending`` under
       ``checks:noise:formula`` and the OTA under its ``ota:spec`` rows until then.
   * - S4. Two response times in the brown-out rows
     - On the dip to 0.5 V the supply falls below the point where RESET can
       be driven about 0.6 µs after it crosses the falling threshold, so a
       circuit that met the 5 µs detect row could still leave that dip
       undetected.
     - serious
     - The detect row applies to the dip to 2.2 V, the dip to 0.5 V is
       judged by the RESET pulse after the supply returns, and the
       false-release count on the fall uses the 1 ms and 10 ms ramps.
     - The locked detect, dip_pulse and false_release_fall rows. The POR
       testbenches are not built yet. Step 9 brings the brownout and ramp
       testbenches, and the POR stays in ``signoff/pending`` under
       its ``por:spec`` rows until then.
   * - S5. Crossing misses that could not be listed
     - The locked rows for the crossings had no wildcard to narrow, so a
       miss at a crossing would either fail the lock check or stay
       unlisted.
     - serious
     - The locked rows are ``crossings:ota:*`` and ``crossings:por:*``, and
       each is narrowed to one row for each miss with the figure reached.
     - The locked pending rows ``crossings:ota:*`` and ``crossings:por:*``.
       The crossing runs are not built yet. Step 8 brings the run of the
       OTA and step 10 that of the POR, and both rows stay in
       ``signoff/pending`` until then.
   * - C1. Saturated outputs in the common-mode row
     - The quiescent testbench ties both inputs to VCM with no differential
       feedback, so a few millivolts of offset drive the outputs to the
       rails, where their average still sits near VCM and vocm_err_mv reads
       near zero.
     - serious
     - The quiescent testbench adds a slow differential feedback that holds
       OUTP near OUTN while the input common mode stays at VCM, and it
       checks that the differential output is near zero before it prints
       its figures.
     - ``benches/ota_quiescent.spice`` feeds a tenth of the differential
       output back to the inputs around VCM and prints no figure when the
       outputs of the settled window are more than 0.2 V apart. The tests
       ``bench_clocked-quiescent-clamped-*`` hold a model whose outputs sit
       2 V apart to no figure, and ``bench_clocked-quiescent-limit-7`` and
       ``-8`` hold 0.198 V to a figure and 0.202 V to none. The vocm_mc row
       is met on the schematic in all 30 samples at tt (45.0 mV in the
       worst).
   * - C2. RESET released during a brown-out
     - A reference that sags on the 1 µs edge could release RESET in the
       middle of the 20 µs dip to 2.2 V and assert it again while tdet_us,
       tpulse_us and trec_us all pass.
     - serious
     - The brownout testbench prints ``tpulse_us = 0``, which fails the
       dip_pulse row, when RESET reads released between its first
       assertion and the start of the supply's return while the supply is
       above 1.0 V.
     - Not built yet. Step 9 brings the brownout testbench with the
       dip_pulse row. The POR stays in ``signoff/pending`` under its ``por:spec`` rows
       until then.
   * - C3. BOOST left unset
     - The quiescent, ac and noise testbenches do not set BOOST, so each row
       could pass in whichever mode is easier although the OTA also runs in
       the other mode.
     - serious
     - The quiescent, ac and noise testbenches run with BOOST high and with
       BOOST low and print the worse value of each figure.
     - The ac and noise testbenches run both modes and print the worse of
       each figure, and the tests ``bench_ota-*`` check the choice on a
       model whose BOOST-low loop is worse and one whose BOOST-high loop is
       worse. The schematic showed a difference of 3.5 % in GBW between the
       modes before W9 was fixed. The slew and quiescent testbenches run
       both modes too, and the tests ``bench_clocked-*`` check the choice
       of the slower edge, the larger current and the larger common-mode
       error with models whose worse value lies in either mode.
   * - P1. NPC spacing at the gate contacts of a pair
     - ``diffpair {device p w 14 l 12.245 fingers 14 rows 2 dummies 1 ring
       1}`` failed the KLayout rule npc.2 in 12 places. Neighbouring
       fingers of one side had contacts 0.45 um apart, and the NPC that
       Magic writes around their contact cuts, which sit on a fixed grid,
       left gaps between 0.26 um and 0.27 um for some lengths.
     - serious
     - Neighbouring fingers whose contacts share a level are joined in poly
       at that level and get one contact across the run, so no gap is left
       between them. The mirror draws every gate bar the same way.
     - The sweep cell ``dp_p_w14_l12p245_f14_r2`` in the drc check of
       ``signoff/primitives.toml``.
   * - P2. Latch-up reach of an open pair
     - ``diffpair {device n w 16.455 l 9.8 fingers 2 rows 2 dummies 1 ring
       0}`` and ``{device n w 19.525 l 1.965 fingers 14 rows 2 dummies 3
       ring 0}`` failed Magic's LU.2, and ``{device p w 13.74 l 0.795
       fingers 14 rows 1 dummies 3 ring 0}`` failed LU.3, because an open
       pair had one tap strip under its rows, more than 15 um from the top
       of a wide row.
     - serious
     - An open pair is drawn clean on its own with a tap strip under and
       over its rows, besides the strip between two rows, so it passes DRC
       alone and inside a block's ring.
     - The three sweep cells ``dp_n_w16p455_l9p8_f2_r2_open``,
       ``dp_n_w19p525_l1p965_f14_r2_d3_open`` and
       ``dp_p_w13p74_l0p795_f14_r1_d3_open`` in the drc check of
       ``signoff/primitives.toml``.
   * - P3. Check output at the project root
     - A test of the centroid check ran it in the project's own folder, so
       its output was written to ``output.txt`` at the root and committed.
     - serious
     - A check run by a test writes its output under ``build/`` of its
       folder, and the test of the unpatched pairs runs in a scratch copy.
     - ``tests/faults.test`` and ``tests/helpers.tcl``. The file is
       removed.
   * - P4. Deep n-well ring without LVS through a device
     - The deep n-well ring cell holds no device, which signoff's LVS does
       not accept, so its isolated p-well and n-well ring had never been
       matched against a schematic.
     - serious
     - The pair takes ``ring dnw``, which places an nfet pair in the
       isolated p-well with the n-tap ring of the deep n-well as the port
       NW.
     - The sweep cell ``dp_n_w2_l1_f2_r2_dnw`` in the drc, lvs and pex
       checks of ``signoff/primitives.toml``.
   * - W1. Ratio of a MIM array of small units
     - ``mimarray {w 1 l 1 counts {8 4 2 1 1} ring 1}`` reads 1.33 % on the
       ratio of its two largest capacitors after extraction, against the
       1 % that the specification holds for the representative array,
       because the routing capacitance is not in proportion to the counts.
       A pair of 1 um units in one column is off by 3.3 %.
     - serious
     - Not fixed. The representative array of 5 um units reads 0.14 % to
       0.19 %, and units of 3 um and more hold 1 %. The reference page of
       the primitives gives the error against the unit size, so that a
       designer who needs 1 % picks units of 3 um or more.
     - The test ``mimarray-small-1`` in ``tests/mimarray.test``, listed in
       ``tests/known-misses.txt``, and the mim_ratio row on
       ``mim_w5_l5_c8x4x2x1x1``.
   * - W2. Thermal noise of the pfet in weak inversion
     - The column check of the gm/ID tables reads the pfet's thermal drain
       current noise at 0.35 to 0.45 of 2 q ID from vgs 0.55 V to 1.10 V,
       and at 2e−3 of it at vgs 0.30 V, against a band of 20 %, because
       the PDK's thermal noise model (``tnoimod = 1``) gives the pfet less
       noise than the shot-noise formula. A hand formula with 2 q ID then
       reads the input pair's noise about 2.5 times too high in power.
     - serious
     - Not fixed, because it is the PDK's model. The tables keep the
       simulated noise, the sizing uses it, and the reference page of the
       OTA sizing says so. The band is kept.
     - The test ``gmid-3.2`` in ``tests/gmid.test``, listed in
       ``tests/known-misses.txt``.
   * - W3. Output swing of the telescopic core at ff_hot
     - With the body of the input pair on its source, its VSG at ff_hot
       is 0.63 V, and the PMOS cascode of the chosen sizes leaves each
       output only 0.12 V above VCM, against the 0.25 V that a 1 V
       differential step needs.
     - serious
     - Every PMOS body is on VDD. The pair's source-body voltage then
       grows where its VSG is least, and the sizing predicts 0.38 V above
       VCM at ff_hot. The gm/ID tables reach a vsb of 1.6 V for this.
     - The sizing script fails a cascode that leaves less than 0.25 V at
       any corner, and step 5 brings the slew testbench with a 1 V
       differential step at every corner.
   * - W4. Drift of the tail over the corners
     - The tail copies its diode at L = 1 µm, and its drain voltage follows
       the supply, so the supply current rises 8 % from tt to ff_hot. A
       tail sized at tt to the 27 µA of the sizing would draw 29 µA at
       ff_hot.
     - serious
     - The sizing takes the supply current at every corner with the mirror
       errors from the tables and sizes the tail at the corner where the
       current is highest, so the prediction is 25.63 µA at tt and
       26.31 µA at ff_hot, and an operating point of the schematic reads
       25.67 µA and 26.31 µA.
     - The sizing script's supply current at every corner in
       ``sizing/ota_sizes.tsv`` and the test ``size_ota-6.3``. Step 5
       brings the iq row at every corner on the schematic.
   * - W5. Margin of the gbw row before layout
     - The GBW row at ss_hot and the iq row at ff_hot bind against each
       other. With the current that the iq row allows, the schematic reads
       6.37 MHz at ss_hot, a margin of 6.1 % that the layout parasitics
       beyond the estimates (50 fF of wiring on each output) must not take.
     - serious
     - Not fixed yet. The reference page of the OTA sizing names the
       margin and the estimates, and the layout keeps the output wiring,
       the CMFB capacitors and the pair's drains small.
     - The test ``size_ota-6.2``, which fails a GBW target 0.13 % above the
       reach of the budget, the gbw row on the schematic, and in step 8
       the gbw row after extraction.
   * - W6. Mirrors of devices of different widths
     - The PDK's models of the 5 V devices choose their bin and threshold
       from the width of the instance. A tail diode of 0.9 µm and a copy of
       21.5 µm in three fingers, drawn at a ratio of 23, gave a tail of
       8.8 µA where 23 µA was meant, and one device of 23 µm with 23 fingers
       carried 0.38 times the current of 23 devices of 1 µm.
     - serious
     - Every mirror is built of unit devices of one width and length, each
       an instance with its count as ``mult``, as the extraction sees the
       fingers of a drawn device. The sizing script writes the units.
     - The test ``schematic-4.1``, which holds the width, length and units
       of every device in the netlist to ``sizing/ota_sizes.tsv``, and the
       gbw and iq figures of the schematic at every corner.
   * - W7. Mismatch of the tail against its diode
     - With tail units of 1 µm by 1 µm, the supply current over 30
       mismatch samples at tt spread from 15.2 µA to 38.1 µA (σ 4.8 µA),
       because the tail copies one unit, and the gbw_mc row read 5.93 MHz in
       one sample.
     - serious
     - Tail units of 1 µm by 3 µm. The supply current then spreads from
       20.3 µA to 29.0 µA (σ 1.9 µA), and the gbw_mc row is met in all 30
       samples (6.45 MHz at the least). The spread still moves vctrl by up
       to about 20 mV and with it the output common mode, which step 5 must
       hold to the vocm_mc row.
     - The gbw_mc row on the schematic, and step 5 the vocm_mc row.
   * - W8. Booster in unity feedback
     - A transient of the schematic with a 1 V differential step in series
       with the unity feedback read a 10 % to 90 % slew of 5.60 V/µs with
       BOOST high against 5.32 V/µs with BOOST low at ss_hot, a boost of
       1.05, against the rows' 10 V/µs and 2. The input error that drives
       the coupled tail gates collapses as soon as the boosted tail moves the
       outputs, so the boost acts only at the start of the step. The
       sizing's model, which takes the gate drive at the middle of the
       slew, reads 6.92 V/µs and 1.30.
     - serious
     - Not fixed. The slew and boost rows stay in ``signoff/pending``, and
       the sizing script reports its slew and boost figures without gating
       the sizes on them. Step 5 brings the slew testbench and the
       redesign of the booster's drive.
     - The slew and boost rows in step 5.
   * - W9. Coupling capacitors on the inputs with BOOST low
     - With BOOST low, the switches that held the tail gates at their bias
       put the booster's coupling capacitors from each input to an ac
       ground, which lowered the GBW at ss_hot by 3.5 % against BOOST high.
     - serious
     - The coupling capacitor and its bias resistor form a node of their
       own, which a switch joins to the tail gate with BOOST high, while
       with BOOST low another switch holds the gate at its bias. The
       capacitor then sees the resistor in series and loads the input with
       almost nothing at the crossover.
     - The gbw row on the schematic. At ss_hot the modes now differ by
       2.5 %, and BOOST high, whose coupling capacitors load the inputs
       through the tail gates, is the lower.
   * - B1. The booster does not boost
     - In unity feedback by series sources, with a 1 V differential step
       and 2 pF between the outputs, the schematic of 22 December 2026
       slewed at 5.56 V/µs at ss_hot against 5.33 V/µs with the static
       tail, a boost of 1.04, against the rows' 10 V/µs and 2. The coupled
       tail gates follow the input common mode, which in feedback carries
       the output common mode, and the NMOS sources cannot take the extra
       tail current, so the output common mode left VCM by 351 mV at
       ss_hot and by 690 mV at ff_hot. Most of the 690 mV was the static
       error of the testbench's servo (V1); with the servo repaired the
       schematic reads 5.61 V/µs at ss_hot against 5.39 V/µs static, a
       boost of 1.04, and an excursion of 191 mV at ss_hot and 216 mV at
       ff_hot.
     - serious
     - Each bottom current source has a push-pull device beside it (M13,
       M14, 20/1 µm) whose gate is coupled to its own side's input through
       1.25 pF and biased through 0.93 MΩ from ``vpp`` (1.85 MΩ until the
       sixth step, W17), the gate of a diode
       that holds it at 1.22 µA in weak inversion, so a rising input takes
       its side's top current down and its bottom current up by up to a
       few tens of microamperes, and a rising input common mode lowers the
       tail and raises both bottoms, which pulls the output common mode
       back. The tail units are 2 µm by 2 µm. Five candidates were sized
       and simulated (OTA sizing page, Booster and tail reference).
     - ``benches/ota_slew.spice``: 12.60 V/µs at tt_hot, a boost of 2.16
       at ff_hot (8.0 % of margin), 12.01 V/µs in the worst of 30 samples
       at ss_hot, an excursion of the output common mode of 68 mV to
       93 mV and 186 mV at ss_cold (Placement runs, 23 December 2026); the rows are met on the schematic and stand in
       ``signoff/pending`` only for the layout. The tests
       ``bench_clocked-slew-*`` and ``size_ota-8.*``, the booster model of
       the sizing, whose slew at ss_hot is within 5 % of the testbench's.
   * - T1. Mismatch only where the margin is wide
     - The mismatch rows ran at tt, where gbw has 35 % of margin. At ss_hot
       the 30 fixed samples read 5.28 MHz in the worst and 2 under 6 MHz,
       and at ff_hot the supply current of one sample reads 29.97 µA
       against 30 µA, because the tail mirror copies a single unit.
     - serious
     - The locked specification holds gbw_mc_ss_hot, slew_mc_ss_hot and
       iq_mc_ff_hot, each over 30 samples at its binding corner. The tail's
       reference is a stack of 8 in series of 8 PMOS units of the tail's
       own 2 µm by 2 µm, fed by a stack of 8 in series of 8 NMOS units from
       the IBIAS diode of 8 in series of 16, and the count of tail units
       (21 a side) was set by simulation, because a stack conducts less
       than one unit of the same W/L. The supply current over 30 samples
       at ff_hot spread with a sigma of 1.67 µA before (6.6 % of the tail)
       and 0.50 µA with stacks of 4 in series.
     - The three rows in ``signoff/ota.toml``, met on the schematic:
       gbw_mc_ss_hot 6.49 MHz in the worst of 30 samples (8.2 % of margin),
       slew_mc_ss_hot 12.00 V/µs, iq_mc_ff_hot 28.30 µA (5.7 %), in
       Booster runs, 23 December 2026, with the yields of the samples run
       beyond 30.
   * - T2. The early quiescent mean
     - After PD falls the output common mode reaches VCM long before the
       supply current settles (14 µA of 26.1 µA at tt when the common mode
       was within 50 mV), so a mean taken once the common mode has settled
       would read about 20 µA and let a block over 30 µA pass.
     - serious
     - The quiescent testbench takes 10-period means from PD falling and
       reads the first window whose current agrees with the window before
       within 0.5 % and whose common mode agrees within 1 mV. A run that
       has not settled within 10 windows prints no figure.
     - The tests ``bench_clocked-quiescent-slow_current`` and
       ``-early-mean`` read 25.96 µA from a model whose current rises with
       a time constant of 5 µs, where the second window would read
       20.19 µA. ``bench_clocked-quiescent-limit-1`` to ``-6`` put a step
       just inside and just past each limit of the rule and the count of
       windows, and ``bench_clocked-quiescent-op`` holds the figure of the
       schematic at tt to the branch currents of an operating point within
       2 % (26.12 µA against 25.70 µA).
   * - W10. Tolerance of the clocked transients
     - At ngspice's default reltol of 1e-3 the quiescent testbench read the
       output common mode of sample 15 at ff_hot at 14 mV to 23 mV,
       depending on the largest time step, against 44.6 mV at reltol 1e-5
       and 1e-6, and it read 21 mV at ff_cold, where the converged figure
       of 51.6 mV misses the vocm row. The charge that the CMFB capacitors
       of 50 fF move each period lies near the default charge tolerance of
       1e-14 C.
     - serious
     - The quiescent testbench runs at reltol 1e-5. It pauses at the end of
       each window and stops once settled, so a run at 1e-5 takes 19 s
       where the full count of windows took 54 s. The slew figures moved
       by less than 0.01 % between the default and 1e-5, and the slew
       testbench runs at 1e-4.
     - The convergence table in Clocked testbench runs, 22 December 2026,
       and the vocm row.
   * - W11. Output common-mode error at the fast corners
     - With the clocks running, the output common mode of the schematic
       sits 51.6 mV above VCM at ff_cold and 49.9 mV at ff_hot, against
       12.7 mV at ss_cold, and at tt it rises from 17.3 mV at 3.0 V to
       38.3 mV at 3.6 V. The vocm row is missed at ff_cold.
     - serious
     - Not fixed yet. The error follows the supply, as charge injection by
       the CMFB switches, whose clocks swing the supply, would make it, but
       CMFB capacitors four times larger moved it only from 51.6 mV to
       37.7 mV at ff_cold and from 27.2 mV to 21.8 mV at tt, and an
       operating point with the clocks held puts vctrl 7 mV above VREF at
       tt. The cause is not traced yet.
     - The vocm row, pending as ``ota:spec:vocm/schematic`` with its
       figures.
   * - V1. The slew testbench's servo held the outputs off VCM
     - The servo drove ``vctrl`` through 1 TΩ with a gain of 1e3, and
       ``vctrl`` leaks about 475 pA at ff_hot, so the servo had to stand
       about 475 V above ``vctrl``. Before the step the output common mode
       of the schematic of 1d0189a sat 476 mV above VCM at ff_hot (363 mV
       to 613 mV over 30 samples), the slew rows were read about that
       point, and ``cm_dev_mv`` read 690 mV at ff_hot, mostly this static
       error. The ac and noise testbenches' servo, of gain 1e6 through
       1 TΩ, left about 0.5 mV.
     - serious
     - The slew, ac and noise testbenches share one servo: the output
       common mode less VCM, filtered with a time constant of 1e9 s, times
       a gain of 1e6 that an asinh compresses above 200 V, into ``vctrl``
       through 10 GΩ. It leaves 1 µV for ``vctrl`` itself and about 0.1 mV
       for 10 nA of leakage, and each deck says why. The slew testbench
       prints ``cm_start_mv`` before the first step and the ac and noise
       testbenches ``cm_op_mv`` at the operating point, the larger of both
       BOOST modes with its sign, and none prints a row figure when its
       magnitude exceeds 5 mV. The figures of the schematic are in Servo
       repair runs, 22 December 2026.
     - The tests ``bench_clocked-servo-*`` in
       ``tests/bench_clocked.test`` run the slew testbench on a model whose
       ``vctrl`` leaks a set current in each BOOST mode: the printed error
       equals the hand figure from the leakage, the servo's resistance and
       its gain within 5 % in both signs and with the larger error in
       either mode, an error of 4.89 mV prints the rows and one of 5.11 mV
       none, in both signs, and a missing or garbled line fails.
       ``bench_ota-4.3`` to ``-4.17`` do the same for the ac testbench and
       the noise testbench on the two-pole model, and ``bench_ota-6.13`` to
       ``-6.20`` hold the noise script to the bound in both orders and fail
       a missing or garbled file of the error.
   * - W12. Wrong operating points of a stiff servo
     - A servo of gain 1e5 into ``vctrl`` through 1 GΩ, with no bound,
       found a second operating point of the slew testbench at ss_hot:
       ``vctrl`` at −0.55 V, the servo at −1.1e5 V sinking about 100 µA,
       the off CMFB switches pulling VREF below ground, the bias off, the
       outputs at 0.12 V and 1 µA from the supply. A tanh that bounded the
       servo at 20 nA removed that point, but its flat slope left Newton
       without a direction: in samples 16 and 22 at tt and 26 at tt_cold
       the ac testbench's operating point fell back to ngspice's transient
       op, which cannot charge the servo's filter, and BOOST low read an
       output common mode 1557 mV above VCM and a gain of 30.8 dB.
     - serious
     - The servo is compressed by an asinh above 200 V, which forces at
       most 0.2 µA at 1 V of error, far under the 1 µA of the bias, and
       keeps a slope for Newton. The common-mode error is filtered ahead of
       the gain, because a gain on an unfiltered error made the transient
       too stiff.
     - The printed error and its bound of 5 mV (V1), which printed no
       figure for the three samples of the tanh. With the asinh, no
       operating point of the ac testbench over the 30 samples at tt and
       at tt_cold fell back to the transient op.
   * - T4. The settling step left the output range
     - A 2 V differential step puts each output 1 V from VCM, where the
       schematic of 534811f left about 140 mV of static error against a
       band of 0.24 mV, so the row could never be read against the ideal
       output, and read against the value at the end of a 250 ns phase it
       would always pass.
     - serious
     - A dc sweep of the differential output in unity feedback found the
       gain row held from −0.64 V to +0.64 V at ss_hot, ff_hot and tt_hot.
       The settle testbench charges the feedback capacitors in its reset
       phase so that the differential output starts at −0.6 V and steps to
       +0.6 V, a step of 1.2 V inside that range. The phase is held for
       20 µs, 80 times the limit, ``tsettle_ns`` is the last entry into the
       band of 1/8192 of the step around the final value, and
       ``static_err_mv`` is printed apart.
     - ``bench_settle-1.1`` and ``-1.2`` in ``tests/bench_settle.test``: a
       one-pole model with τ = 40 ns reads 361 ns (τ ln 8192 and the 2 ns
       edge), not the phase length, and ``-1.3`` and ``-1.4`` hold the
       static error to its hand figure.
   * - U2. A coupled differential path adds a slow settling term
     - Push-pull bottoms whose gates are coupled to the inputs through C
       and biased through R drop out of the differential gm below
       1/(2πRC), and a closed-loop step keeps about 0.2 % of the step with
       a time constant near 2.5 µs. The booster of the schematic couples
       the tail gates to the inputs in the same way, and its slow term
       holds the settling of every corner at 5.0 µs to 7.9 µs against the
       limit of 250 ns.
     - serious
     - The settle testbench holds the phase for 20 µs and prints no figure
       when the output leaves the band in the second half of the phase.
       The candidates of the booster were judged on the settling (W17);
       the chosen schematic keeps a slow term of about 0.6 % with 2.8 µs
       at tt and prints a settling time only at tt_cold (7811 ns).
     - ``bench_settle-2.1`` to ``-2.3``: a model with a slow term of 0.2 %
       and 2.5 µs prints no figure within a phase of 5 µs and 7.07 µs,
       the figure of the model's equations, within a phase of 40 µs. The
       settle stretch row, missed on the schematic.
   * - W13. CMFB kicks on the differential output
     - With the outputs held 0.6 V apart, each edge of the CMFB clocks
       moves the differential output of the schematic by up to 7.4 mV at
       tt, because the capacitor that connects to OUTP and the one that
       connects to OUTN were charged at VCM, and the output takes 228 ns
       of each 250 ns half period to return within 1/8192 of a 1.2 V step
       of its value at the end of the half period. A settling figure read
       against a constant final value would never settle.
     - moderate
     - The settle testbench reads the error against the output of the last
       clock period at the same phase of the clock, so the kicks, which
       repeat each period, are not taken for settling of the step, and the
       figure is the step's own. The kicks stay a property of the block
       that the booster issue and the datasheet must state.
     - ``bench_settle-3.3`` and ``-3.4``: a model with a kick of 5 mV every
       clock period reads the settling of its step, 361 ns, while its
       output moves by more than ten times the band.
   * - U1. Power-down could not keep the coupling charge
     - In a state that draws no current every capacitor node sits at a rail
       or at VCM, and a floated node leaks away within milliseconds at
       125 °C while the POR holds PD for up to 10 ms, so a check that each
       capacitor keeps its operating charge could never pass.
     - serious
     - Power-down drives every node. ``checks/pd_state.tcl`` (``make
       check-pd``) finds the operating point with PD high at every corner
       four times, as it is, with gmin a thousand times smaller and from
       nodesets at each rail, fails a node that moves by more than 10 mV
       and a device or resistor that carries more than 10 nA, a tenth of
       the leakage row. ``benches/ota_pd.spice`` reads the wake from the
       power-down operating point (T3).
     - ``pd_state-1.1`` to ``-2.5`` in ``tests/pd_state.test`` tell a node
       between two reverse-biased diodes from one on 1 MΩ to a rail, fail
       a load of 0.95 nA against a bound of 0.9 nA and pass it against
       1 nA, read under 0.1 nA in a wide PMOS that is fully on with no
       current to carry, and fail a missing netlist, an unknown corner and
       a garbled value. ``pd_state-3.1`` runs the schematic at every corner
       and passes (W14). The wake stretch row (T3) and the printed drift
       with the clocks stopped (U4).
   * - W14. Floating nodes of the schematic in power-down
     - With PD high, the sources of the NMOS cascodes (``xcore.s5`` and
       ``s6``), which lie between two devices that are both off, moved by
       20 mV to 115 mV when gmin was a thousand times smaller at tt and the
       cold corners, and the middle nodes of the CMFB clock gates
       (``xcmfb.na`` and ``nb``) by 37 mV to 205 mV. At the hot corners the
       leakage drives them. The supply current was 82 pA to 1.49 nA and no
       device carried more than 1.92 nA (the power-down pull-down of
       ``vctrl`` at ff_hot).
     - serious
     - PD turns on a pull-down on each cascode source (M11, M12) and on
       the middle node of each CMFB clock gate (MNA3, MNB3), whose two
       devices were swapped so that the PD-controlled device lies next to
       the gate's output and the pull-down cannot fight the gate's
       pull-up; a PMOS (MS7) that PD turns on holds the tail node at VDD,
       and through the input pair, which is then on, the pair's drains.
       A first try with the pull-downs on the old gates drew 164 µA at
       ff_hot through the gate's pull-up. The check's node voltages are
       found to 0.1 nV (reltol 1e-6), because at the default tolerances
       the input pair, fully on with no current to carry, read 93 nA at
       ss_cold from its 0.1 S times the voltage error. The schematic now
       passes at every corner: supply current 78 pA to 2.66 nA (ff_hot),
       no device over 1.92 nA, no node moving by more than 0.29 mV.
     - ``pd_state-3.1`` and ``pd_state-1.7``, and the figures in
       Power-down runs, 22 December 2026.
   * - U3. The POR could report a good supply below the OTA's headroom
     - With VCM at 1.2 V the sizing estimated that the OTA needs about
       2.65 V at ss_cold, while the locked falling threshold of the POR
       may be as low as 2.35 V, so during a sag to 2.5 V RESET would read
       good with the tail in triode.
     - serious
     - The lowest working supply of the schematic is measured at every
       corner: 2.00 V at ff_hot to 2.50 V at ss_cold, set by the output
       common mode. The POR's falling threshold is to be set above 2.50 V
       with margin when the POR is designed. The crossings are not run
       yet.
     - The table in the OTA sizing page, Lowest working supply, and
       Settling and offset runs, 22 December 2026.
   * - U4. With PD low and the clocks stopped the common mode drifts
     - With both clocks stopped low the switched-capacitor CMFB holds
       ``vctrl`` by nothing, its loop is open, and the output common mode
       runs towards a rail: 20 µs after the clocks stopped it stood
       1523 mV (ss_cold), 1772 mV (tt) and 2071 mV (ff_hot) above its mean
       of the last clock period, against the vocm row of 50 mV, far more
       than the 2.4 mV/µs that the plan estimated from the leakage of
       ``vctrl`` alone.
     - serious
     - The clocks must run whenever PD is low, and PD must be raised
       before they stop, as the OTA's datasheet (draft), Conditions of
       use, says. The power-down testbench stops both clocks after the
       wake in its run with BOOST high and prints ``cm_drift_mv`` as
       information.
     - ``cm_drift_mv`` of the pd testbench at every corner (Power-down
       runs, 22 December 2026); no row limits it.
   * - T3. Power-down lost the booster's charge
     - The booster capacitors were pulled to VDD in power-down and
       recovered through megohm resistors, so the supply current reached
       10 % of its quiescent value only about 10 µs after PD fell, against
       the wake row of 5 µs, while an instantaneous reading of the current
       at a clock edge would have printed about 0.01 µs.
     - serious
     - ``benches/ota_pd.spice`` reads the supply current and the output
       common mode as means over whole clock periods in both BOOST modes,
       from the power-down operating point. The booster redesign added no
       wake assist, and the wake row stays missed; the chosen schematic's
       wake is on the OTA sizing page, Power-down.
     - ``bench_clocked-pd-*`` in ``tests/bench_clocked.test``: a model
       whose current rises with a set time constant and carries pulses of
       ±200 µA at every clock edge reads the hand wakes of 4.5 µs and
       7.0 µs in either mode order, and a wake that has not ended prints
       no figure. The wake stretch row.
   * - W15. The kit's xhigh_po resistors carry no noise in ngspice
     - The body of ``sky130_fd_pr__res_xhigh_po`` is a resistor whose value
       depends on its own voltage, which ngspice turns into a behavioural
       source without thermal noise, so ``.noise`` and the noise
       testbench leave out every such resistor. A candidate whose bottom
       sources were all coupled to the inputs and biased through 0.46 MΩ
       read 23.4 nV/√Hz at ss_hot with the kit's resistors and 49.9 nV/√Hz
       at tt with linear resistors of the same value, against the noise
       row of 40 nV/√Hz.
     - serious
     - The push-pull devices carry 1.22 µA in weak inversion (α about
       0.13, against about 0.4 with every bottom device coupled), biased
       through 0.93 MΩ with 1.25 pF. The noise formula check counts each
       bias resistor through its RC divider and compares with ``.noise``
       on a copy of the netlist whose xhigh_po resistors are linear
       resistors of the kit's values. The chosen schematic reads
       23.3 nV/√Hz at ss_hot in the sign-off's testbench and 25.8 nV/√Hz
       at ff_hot with linear resistors (Placement runs, 23 December 2026). The sign-off's noise row itself
       still leaves the resistors' noise out.
     - ``noise_formula-1.*`` and ``-5.1`` to ``-5.4`` in
       ``tests/noise_formula.test``, ``make check-noise`` (+2.1 % at tt,
       +0.9 % at ss_hot), and the noise with linear resistors at every
       corner in Booster runs, 23 December 2026.
   * - W16. The bias resistors coupled ``vctrl`` to the inputs
     - With the push-pull gates biased from ``vctrl`` through 0.33 MΩ to
       0.46 MΩ, the input common mode moved ``vctrl`` through the coupling
       capacitors during a step even with BOOST low, which raised the
       static slew rate from 5.4 V/µs to 6.0 V/µs to 6.3 V/µs at ff_hot and
       held the boost at 2.12 to 2.14 there.
     - serious
     - The push-pull gates are biased from their own node ``vpp`` (the
       diode MNP, fed by four tail units in series from ``vbp``), and
       every current source on ``vctrl`` keeps its gate there alone. The
       static slew rate reads 5.85 V/µs at ff_hot.
     - ``sr_static_vus`` of the slew testbench at every corner and the
       boost row.
   * - W17. Coupled bottom sources could not settle within the phase
     - With every bottom device coupled and biased through 1.85 MΩ (α
       about 0.4), a step of the settle testbench at ss_hot left a slow
       term of about 0.6 % of the step decaying with 3.9 µs, and the
       output still moved by 0.8 mV, six times the band, in the second
       half of the 20 µs phase, so no settling time was read. Through
       0.46 MΩ it settled in 9.6 µs, but failed the noise row (W15).
     - serious
     - Partly fixed. The weak-inversion push-pull devices keep α near
       0.13, and their bias resistors were halved to 0.93 MΩ in the sixth
       step, which halves the slow term's time constant: with 1.85 MΩ the
       settling could not be read at ss_cold and ss_hot even in a 40 µs
       phase, and with 0.93 MΩ it reads at every corner in a 40 µs phase,
       7553 ns to 14062 ns, and at five of seven in the sign-off's 20 µs.
     - The settle testbench at every corner with ``--at tamp=40u``
       (Placement runs, 23 December 2026); the settle stretch row stays
       missed.
   * - W18. A node held only by a kit resistor moved with gmin
     - With PD high, the coupling node of each push-pull gate (``x13``,
       ``x14``), held at ``vpp`` only through the xhigh_po resistor, moved
       by 51 mV at tt when gmin was a thousand times smaller; the
       resistor's body is a behavioural source (W15), and the cause within
       the solver was not traced.
     - moderate
     - PD turns on a pull-down on each of the two nodes (MSB5, MSB6); the
       power-down state check passes at every corner.
     - ``pd_state-3.1`` and ``make check-pd``.
   * - T5. The ring check could not find the pair in an unrouted cell
     - The check finds the input pair by the nets of its gates, and the
       placed cell of step 6 has no routing, so it would either fall back
       to cell names or pass a cell with no pair.
     - serious
     - The placement labels every port of every primitive in the top cell
       with its net of the flattened schematic (OTA layout, Labels of the
       unrouted cell). The check flattens the cell with its top labels
       alone, so that no port label of a primitive can name a net, takes
       every transistor gated by INP or INN as the pair, and fails a cell
       with no device gated by either.
     - ``rings-6`` in ``tests/rings.test`` (the cell with other nets,
       INP only, and a wrapper whose labels name no net once it is placed
       as a subcell), ``rings-ota`` on the placed OTA, and the fault
       ``ring_removed``, which ``make check-rings-ota`` catches.
   * - W19. Magic moved the placement's labels off their layers
     - A label that the top cell drew over a subcell's port, with no paint
       of its own under it, was moved by Magic to the space layer ("Moving
       label VSS from metal1 to space"), so it named no net of the
       flattened cell.
     - serious
     - ``lathecells::place`` paints a patch of the port's layer under each
       label, no wider than the port or the layer's least width.
     - ``rings-ota`` and the placed cell's DRC in ``make signoff``.
   * - W20. A tail redrawn for the pair primitive lost a tenth of its current
     - The tail of 21 units of 2/2 µm a side cannot be a common-centroid
       pair, which takes an even count. Redrawn as 14 units of 3/2 µm, the
       same W/L, it read a gbw of 5.99 MHz at ss_hot against 6.61 MHz,
       because units of another width fall in another bin of the model
       and no longer match the reference's units of 2/2 µm.
     - serious
     - The tail keeps its units of 2/2 µm, drawn as two series stacks of
       one level of 21 fingers, one a side. M9 and M10 need not match each
       other, because only their sum reaches the pair.
     - The run of the scratch netlist in Placement runs, 23 December 2026.
   * - W21. A coupling capacitor larger than the MIM array's unit
     - C13 and C14 were single MIM devices of 25 µm, above the 20 µm unit
       that ``mimarray`` allows, and four units of 12.5 µm differ from one
       of 25 µm by their perimeter, 1.5 % of the capacitance, more than
       the 1 % of LVS.
     - moderate
     - The schematic draws each as four units of 12.5 µm (MF=4), and the
       placement as an array of four.
     - The runs of the schematic in Placement runs, 23 December 2026.
   * - W22. The placed cell is half as large again as the area row
     - The placed OTA, before routing, covers 22 777 µm² against the
       area stretch row's 15 000 µm². The cells alone add up to about
       11 000 µm², and the symmetric columns, the guard ring of every
       group and the two supply rings take the rest.
     - moderate
     - Printed by ``make signoff`` against the row, and kept as a miss of
       a stretch row. The OTA layout page says what would shrink it.
     - The line ``ota placed`` of ``make signoff``.
   * - W23. The datasheet left out two conditions of use
     - At ss_hot a boosted step 13 µs after PD fell slewed below the
       slew row; inputs 0.4 V below VCM gave no gain.
     - moderate
     - Stated in its conditions.
     - Not covered.
