.. ==============================================================================
.. design_review.rst : design review table of the OTA and bandgap
.. ==============================================================================

=============
Design review
=============

1. Findings of the plan review
==============================

Before any design work, the plan went through one review. The table below gives each finding with its
failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where
that test is not built yet, the entry names the step of the plan that builds it and the row of
signoff/pending that holds it open. Figures of the default sizing in sections 1 to 5 come from
`make sizes` of commit 481d963 (build/sizes.txt and build/sizes.json), whose netlist commit c2bfa08
still held. Section 6 gives how they moved with the tables of commit 8c3cdb4, naming each run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - Output mirror ratio error reaches the input as d * AI * IT / (2 gm). A 2 mV share over three
       mirrors at tt, top of the span, needs 570 to 2600 um2 per device and puts the NMOS Wilson
       diode node at 3 to 27 MHz.
     - high
     - Offset shares are set together with the poles their areas cost. The solver prints every
       node's pole from table Cgg and sums the time constants against 3.18 ns.
     - The solver prints every node's pole from the tables' capacitance matrix and its n-well
       estimate and sums the time constants (build/sizes.txt). Without the wells its poles are
       held within 15% to an AC current injected into each node of the schematic at tt, both span
       ends (tests/test_ota_ngspice.py), except the improved Wilson's B nodes, which sit inside
       the mirror's loop and stand as listed misses. The default sizing misses the sum with 53.6 ns
       at ss_hot, bottom of the span, and the offset with 40.9 mV (aegle:solver:time_constants,
       aegle:solver:offset_sigma). At ss_hot the dc bench's 30 mismatch samples give a mean plus
       3 sigma of 67.32 mV at the bottom of the span (sigma 22.05 mV) and 59.50 mV at the top
       (sigma 19.18 mV) against 20 mV. The ac bench gives 6.668 MHz at the bottom (INP at VCM,
       IREF 0.85) and 28.56 MHz at the top (INP at VCM - 0.6 V, IREF 0.85) against 50 MHz. Both
       rows are missed and stand open as ota:spec:offset/schematic and
       ota:spec:gm_bandwidth/schematic (`signoff run` at 4889245, run S of doc/feasibility.rst).
   * - 2
     - The DVA pair's offset area puts about 350 fF on VA, where the attenuator gives 82 to 87 uS:
       27 to 39 MHz, lower at 125 C. The transconductance pair puts 0.5 to 0.6 pF on VB.
     - high
     - The attenuator is sized for its pole at the hot corners and its current is counted at
       ff_cold. At the operating point of its sizes, the pmos tables give ota_attenuator
       131 uS on VA at tt, 27 C and 95 uS at ss_hot (gm1 + gds1 + gds2), about 95 MHz and 69 MHz
       with 220 fF. These are read from build/tables at the sizes in
       build/netlist/ota_attenuator.json, as `make tables netlist` builds them for the default
       design.
     - The dc bench draws 311.30 uA at ff_cold with IREF 0.85 and 318.99 uA with IREF 1.15, which
       meets the 400 uA row on the schematic (ota:spec:supply_current stays open for the layout).
       The ac bench sees the VA and VB poles only through the gm response at OUT. At the bottom of
       the span it gives 6.537 MHz at tt_hot and 6.668 MHz at ss_hot, and at the top 28.04 and
       28.56 MHz, each at IREF 0.85, against 50 MHz (ota:spec:gm_bandwidth/schematic). Both come
       from `signoff run` at 4889245 (run S of doc/feasibility.rst). No bench probes VA or VB
       on its own.
   * - 3
     - At tt, top of the span, the stacked PMOS Wilson device sees 0.83 V of back bias, so the
       window for VB is empty before any signal.
     - high
     - Every PMOS whose source is off VDD sits in its own n-well tied to its source.
       In ota_attenuator each M1 half has its own n-well on VA.
     - LVS of ota_attenuator (signoff lvs) matches M1's bulk on VA_P and VA_N, and every stacked
       PMOS of ota_mirror_p has its bulk on its source (tests/test_ota.py). The operating-point
       testbench benches/ota_op.sp prints Vds - Vdsat of every device at tt, IBIAS_TOP, Vid = 0
       and 0.6 V either way, balanced and with INN at VCM, and the solver's margins are held to it
       within 50 mV (tests/test_ota_ngspice.py). The default sizing misses the 50 mV margin
       (aegle:solver:saturation_margin).
   * - 4
     - With eta 0.3, a 0.6 V input puts 0.18 V on the DVA pair at every IBIAS, so at
       IBIAS_TOP/10 the pair needs Vov of 0.29 V. Full scale at the bottom of the span is about
       0.26 V.
     - high
     - Vov of the DVA pair at IBIAS_TOP/10 is a solver constraint at every corner.
     - The solver's dva_overdrive constraint at every corner, which the default sizing meets with
       52 mV to spare at ff_cold (build/sizes.txt). At ibias_fraction 0.1, over both IREF ends and
       OUT at VCM and 0.6 V either side, the transfer bench gives a full scale of 0.381 to 0.404 V
       balanced and 0.299 to 0.315 V single-ended at ss_cold, and 0.478 to 0.505 V balanced and
       0.382 to 0.401 V single-ended at ff_hot. Every case misses 0.6 V
       (ota:spec:full_scale/schematic, `signoff run` at 4889245, run S of doc/feasibility.rst).
   * - 5
     - Weak inversion at IBIAS_TOP/10 puts each pair's gm about 19% below the square-root law, so
       the slope error is about 31% against 10%.
     - high
     - A floor on each pair's inversion coefficient at IBIAS_TOP/10, and the DVA load current
       IC3 + k * ID with k as a solver variable.
     - build/tables/gm_law.txt with tests/test_gmlaw.py, and the solver's slope error at ten IBIAS
       points at every corner and both IREF ends with its inversion floor. The default sizing, with
       k held at 0, misses both (26.3% at ff_cold, an inversion coefficient of 3.4 at ff_hot;
       aegle:solver:slope_error, aegle:solver:pair_inversion). The tuning bench gives a slope
       error of 42.83% with IREF 0.85 and 37.98% with IREF 1.15 at ss_hot, and 30.46% and 25.84%
       at ff_cold, against 10%. The row is missed (ota:spec:gm_linearity/schematic, `signoff run`
       at 4889245, run S of doc/feasibility.rst). With 30 points instead of ten, make bench-full
       gives 39.15% at ss_hot, IREF 0.85 (run BF).
   * - 6
     - A 5% test against a line through the origin trips at the null, and a systematic offset
       trips it below 20 Vos, so the figure reports the sweep step.
     - high
     - Full scale is measured from the null, outward in both directions, excluding the null.
       Fixed in src/aegle_size/fullscale.py.
     - tests/test_fullscale.py (tanh transfer with 0, +1, -1 and 10 mV of offset on a 1 mV grid
       agrees within one step) and the attenuator_full_scale row at the eleven corners.
   * - 7
     - A three-device Wilson's drains differ by one Vgs, about 10 mV of systematic offset at the
       input against 1 mV.
     - high
     - Improved four-device Wilson mirrors.
     - The dc bench without mismatch finds the input null at all eleven corners. With OUT at VCM
       the null lies 0.45 to 0.81 mV from zero at the top of the span and 1.18 to 2.00 mV at the
       bottom, the largest at ff_hot with IREF 1.15, so the bottom misses the 1 mV budget at every
       corner. With OUT at VCM + 0.6 V it reaches 2.87 mV at the same corner (`signoff run` at
       4889245, run S of doc/feasibility.rst). Finding 40 gives the cause, and the budget stands
       open as aegle:solver:offset_systematic.
   * - 8
     - Sigma 5.9 mV with 2 mV systematic gives mean plus 3 sigma above 20 mV for about 43% of seed
       sets.
     - medium
     - The offset budget is 4.5 mV (1 sigma) with at most 1 mV systematic. The attenuator's
       sizes take a 2.0 mV share of it.
     - The solver's sigma of every device, each stage and the total at both span ends and every
       corner, and its systematic offset (build/sizes.json). The default sizing misses both
       (40.9 mV and 4.1 mV, each at ss_cold; aegle:solver:offset_sigma,
       aegle:solver:offset_systematic). The offset row, 30 fixed-seed samples at every corner and
       both span ends, gives a mean plus 3 sigma of 67.32 mV at worst (ss_hot, bottom of the span,
       mean 1.16 mV, sigma 22.05 mV) against 20 mV, with the mean within 2.01 mV at every corner.
       The row is missed (ota:spec:offset/schematic, `signoff run` at 4889245, run S of
       doc/feasibility.rst). Over 200 samples at tt, make bench-full gives a sigma of 18.91 mV at
       the bottom of the span and 15.38 mV at the top (run BF).
   * - 9
     - The plain nmos and pmos PCells are thin-oxide and fail LVS against sg13_hv_*.
     - medium
     - pmosHV and nmosHV PCells only, L at or above 0.40 um and 0.45 um. ota_attenuator is drawn
       with pmosHV at L 3 um.
     - LVS of ota_attenuator (signoff lvs). The rule script's ThickGateOx check is not built yet
       (aegle:layout-rules).
   * - 10
     - A view written into its committed path makes [[rebuilt]] compare a file with itself.
     - medium
     - Everything is built under build/, and [[rebuilt]] holds netlist/ to build/netlist/.
     - signoff rebuilt for netlist/ota_attenuator.spice and netlist/ota.spice. The LEF fault comes
       with the first LEF (no block is handed over with a LEF yet).
   * - 11
     - The kit's .spiceinit loads its OSDI files through $PDK, which is sky130A here, so own
       ngspice runs load no sg13_hv model.
     - medium
     - Every own ngspice run names the ihp-sg13g2 corner library and psp103.osdi itself, and any
       ngspice error fails (src/aegle_size/spice.py).
     - tests/test_spice.py: with PDK=nokit the probe point gives 77 uA within 2%, and an empty
       PDK_ROOT fails naming cornerMOShv.lib. The table build's own test comes with aegle:tables.
   * - 12
     - Step budgets of 68 minutes against 60, before pytest.
     - medium
     - The plan sets per-step limits summing to 48 minutes, and .ci/run prints each step's wall
       time.
     - The step times of each .ci/run. The run of commit 7ae6b46 from a fresh clone took 22 s for
       the Python environment, 5 s for the layout and 10 s for pytest and sign-off together.

2. Cases from the second review
===============================

A second reading of the plan raised three more cases. The table below gives those that held, with
the shortest run that shows them where a built block serves. Each case is now held by rows of the
locked limits in signoff/ota.limits.toml and signoff/bandgap.limits.toml, named with their
conditions in the fix column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 13
     - The bandgap's binding rows bounded only collector-emitter voltage. A core left in its
       zero-current state, or a live one whose IREF is twice the intended value, passes all of
       them, and a start-up that relies on the 1 us ramp fails on a slow lab supply.
     - high
     - signoff/bandgap.limits.toml adds the binding rows vref_low, vref_high and iref_startup,
       each at ramp_us 1 and 10000, and iref_temperature. In signoff/ota.limits.toml the rows
       supply_current, gm_linearity, full_scale, gm_bandwidth and output_resistance run at
       iref_fraction 0.85 and 1.15. Only offset and gm_error run at nominal IREF.
     - Not built yet. The bandgap rows are judged once the bandgap schematic, its start-up and
       temperature benches and signoff/bandgap.toml exist (aegle:bandgap). A fault that doubles
       the IREF mirror ratio comes with them and must fail iref_startup. The OTA rows run at both
       IREF ends in `signoff run` at 4889245 (run S of doc/feasibility.rst). Supply current meets
       its row with 318.99 uA at most (ff_cold, IREF 1.15), and output resistance with 15.26 MOhm
       at least (ff_cold, IREF 0.85). Gm linearity (42.83%), full scale (0.2853 V) and gm
       bandwidth (6.413 MHz) miss theirs, each at its worst with IREF 0.85
       (ota:spec:gm_linearity/schematic, ota:spec:full_scale/schematic,
       ota:spec:gm_bandwidth/schematic).
   * - 14
     - In a filter one input sits at VCM while the other input and OUT swing 0.6 V either side of
       it. Balanced drive at the 0.6 V full scale moves each input only 0.3 V from VCM, and no
       signoff bench holds one input at VCM or moves OUT. The attenuator bench sweeps INP - VCM
       from -1.2 V to 1.2 V with INN mirrored about VCM, so Vid runs from -2.4 V to 2.4 V and each
       input from 0.45 V to 2.85 V at VCM 1.65 V, always in antiphase. With INN at 1.65 V the single-ended
       swing test, a pytest deck outside signoff, shows VA_P rising by 89 mV as INP goes from
       1.95 V to 2.25 V at tt, 27 C (87 mV at ss, 125 C and 92 mV at ff, -40 C), beyond the DVA
       pair's 50 mV margin.
     - high
     - signoff/ota.limits.toml runs full_scale at single_ended 0 and 1 and at out_delta_v -0.6,
       0 and 0.6, and output_resistance at out_delta_v -0.6, 0 and 0.6. The solver holds its
       margins with INN at VCM and with INP and OUT at 0.6 V either side of it.
     - tests/test_attenuator.py::test_single_ended_swing_raises_va, run by pytest, holds VA_P's
       rise to eta * 0.3 V within 25% at three corners with INN at 1.65 V. The stretch rows
       attenuation and attenuator_full_scale use balanced drive only and do not cover the case.
       The solver holds its margins, load swing and full scale with INN at VCM and INP 0.6 V
       either side, and with OUT at VCM and 0.6 V either side, at every corner; the default sizing
       misses them (aegle:solver:saturation_margin, aegle:solver:full_scale). With INN at VCM and
       OUT at VCM and 0.6 V either side, the transfer bench gives a single-ended full scale of
       0.2853 V at worst (fs_cold, bottom of the span, IREF 0.85, OUT at VCM + 0.6 V) and 0.537 V
       at best, so single-ended drive misses 0.6 V at every corner and both span ends
       (ota:spec:full_scale/schematic). The dc bench gives an output resistance of 15.26 MOhm at
       least (ff_cold, top of the span, IREF 0.85, OUT at VCM - 0.6 V), which meets 1 MOhm. Both
       come from `signoff run` at 4889245 (run S of doc/feasibility.rst).
   * - 15
     - Headroom is checked only at tt, ss and ff, where NMOS and PMOS threshold shifts cancel. At
       a skewed corner the DVA pair loses about 115 mV and the transconductance pair about 100 mV.
     - high
     - signoff/ota.limits.toml has eleven corners, with sf and fs at -40 C and 125 C added
       (sf_cold, sf_hot, fs_cold, fs_hot). Every row but gm_error holds at all of them, offset
       through its own corner list. The same corners are solver constraints. The attenuator is
       PMOS only, so it has no skew of its own.
     - signoff runs the attenuator bench at the eleven corners, so the stretch rows attenuation
       and attenuator_full_scale show the attenuator alone at sf and fs. The four OTA benches run
       at all eleven corners in `signoff run` at 4889245 (run S of doc/feasibility.rst). At sf and
       fs their worst figures are 313.15 uA of supply current (sf_cold), 42.37% of slope error
       (sf_hot), 0.2853 V of full scale (fs_cold, the worst of the run), 6.462 MHz of gm
       bandwidth (sf_hot), 67.14 mV of offset (sf_hot) and 15.46 MOhm of output resistance
       (fs_cold). Supply current and output resistance meet their rows, and the other four miss
       theirs there as at every other corner (ota:spec:gm_linearity/schematic,
       ota:spec:full_scale/schematic, ota:spec:gm_bandwidth/schematic,
       ota:spec:offset/schematic). The solver's constraints are printed at all eleven corners
       (build/sizes.txt), and its eta, Av, gm1, AI, gm and supply current are held to ngspice
       within 15% at each of them, both span ends (tests/test_ota_ngspice.py).

3. Cases from the reading of the changed plan
=============================================

The plan and the specification as changed by cases 13 to 15 were read once more, with hand
calculation only, and five cases were raised. Their figures are estimates of that reading. The
table below gives each with the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 16
     - At fs, -40 C, VCM 1.65 V and INP at VCM + 0.6 V, MA1's headroom caps the DVA load's Vov3
       near 0.21 V, so at Av = 1 the N-side load turns off from Vid = 0.47 V (0.40 V at IREF
       0.85). A diode load passes every Vds - Vdsat check. The margins of MA1 and MI2 add to a
       sum in which VB cancels, 0.06 to 0.13 V short of 0.10 V at Av = 1.
     - high
     - Solver constraints hold the load's peak signal current to half of its DC current at every
       corner, both span ends, both IREF ends and both single-ended extremes, and take the MA1
       plus MI2 margin sum from a large-signal operating point. If that leaves Av below about
       0.5, a wide-swing PMOS input mirror becomes the baseline before the stage cells are drawn.
     - The solver's load_swing and margin_sum constraints in every case. The default sizing, with
       Av of 0.67 at tt, top of the span, misses the first with 0.60 of the DC current at ff_cold
       (aegle:solver:load_swing) and meets the second with 9 mV to spare at fs_cold. The load currents are
       held to the operating-point testbench within 15% (tests/test_ota_ngspice.py). Over both
       IREF ends and OUT at VCM and 0.6 V either side, the transfer bench with single_ended = 1 at
       fs_cold gives 0.2853 to 0.3021 V at the bottom of the span and 0.396 to 0.404 V at the top.
       The worst, with IREF 0.85 and OUT at VCM + 0.6 V, is the worst full scale of the run and
       misses 0.6 V (ota:spec:full_scale/schematic, `signoff run` at 4889245, run S of
       doc/feasibility.rst).
   * - 17
     - At IBIAS_TOP/10 the multipliers of the transconductance pair and of the DVA load grow by
       sqrt(10). A design with 4.5 mV (1 sigma) at the top reaches about 8.75 mV at the bottom,
       26 mV at 3 sigma, while the bottom of the span was a stretch row at tt only.
     - high
     - The offset row holds at ibias_fraction 0.1 and 1.0 at all eleven corners, binding, and
       the stretch row is gone. gm_bandwidth and output_resistance run at both span ends as
       well, and only supply_current names the top. The solver budgets offset at IBIAS_TOP/10.
     - The solver budgets offset at both span ends. For the default sizing the bottom sets it,
       38.7 mV at tt against 18.2 mV at the top (build/sizes.json). The dc bench's 30 samples at
       each span end and each of the eleven corners give a sigma of 20.42 to 22.05 mV at the
       bottom of the span and 14.83 to 19.18 mV at the top. The worst mean plus 3 sigma is
       67.32 mV at ss_hot, bottom of the span, against 20 mV, so the row is missed
       (ota:spec:offset/schematic, `signoff run` at 4889245, run S of doc/feasibility.rst). Over
       200 samples at tt, make bench-full gives 18.91 mV at the bottom and 15.38 mV at the top
       (run BF).
   * - 18
     - With INP at VCM + 0.6 V the attenuator's conductance at VA_P falls to 0.25 to 0.39 of its
       value at the null (EKV estimate), while the DVA gate capacitance stays. A VA pole at
       100 MHz at the null falls to 25 to 40 MHz.
     - medium
     - The gm_bandwidth row runs at input_delta_v -0.6, 0 and 0.6 with INN at VCM and the AC
       drive on INP.
     - The ac bench runs at the eleven corners with INN at VCM, INP at VCM and 0.6 V either side
       and the AC drive on INP (`signoff run` at 4889245, run S of doc/feasibility.rst). INP at
       VCM + 0.6 V never gives the lowest figure of a corner and span end. At the top of the span
       it reads 34.27 to 46.38 MHz against 26.97 to 36.68 MHz with INP at VCM - 0.6 V, and the
       response peaks there by up to 2.16 dB (finding 44). The row is missed at every drive,
       worst 6.413 MHz at ff_hot, bottom of the span, INP at VCM, IREF 0.85
       (ota:spec:gm_bandwidth/schematic). The attenuator bench is DC only and has no AC figure.
   * - 19
     - A core that rings or restarts between 1.15 V and 1.25 V lies inside both windows at any
       single instant.
     - medium
     - vref_low, vref_high and iref_startup take the lowest and highest values from 20 us to
       40 us after the ramp ends, and the binding row vref_ripple bounds VREF peak to peak over
       the same window, at ramp_us 1 and 10000.
     - Not built yet. The bandgap start-up bench at both ramps, with its largest time step
       scaled with ramp_us (aegle:bandgap).
   * - 20
     - The kit's Magic extraction leaves n-well capacitance unvalued, and PSP's junctions end at
       the bulk, which is the well. Each M1 half-row well of ota_attenuator (about 88 um2 and
       50 um of edge) adds about 17 fF to VA at 3.05 V, so the extracted bench reads the VA pole
       about 13% high. Every stacked PMOS well adds the same to a mirror node.
     - medium
     - The project's extraction adds one junction diode for every n-well not on VDD, from the
       well's area and edge read with klayout.db and the kit's n-well data, to Magic's netlist,
       and the cells are signed off on that netlist (extracted = "path"). The solver's node
       capacitances include the wells.
     - The solver adds an estimate of each well's capacitance, from the device's size and the
       kit's outer n-well data (doutcaparea_mod in diodes.lib), to its node capacitances, and
       prints each pole with and without it. The estimate is not yet held to a drawn well. Not
       built yet: the extraction report lists every well with its capacitance and compares one
       with a hand calculation (aegle:extraction-report). ota_attenuator is judged today on
       Magic's netlist without the well diodes, which its DC bench does not see.

4. Cases from the attenuator probe
==================================

While cases 16 and 17 were checked together, a grid search probed the committed attenuator
driving a DVA of kit devices (ideal tail and bias sources, 200 uA) at tt, fs and ss at -40 C and
ff at 125 C, with single-ended drive at VCM 1.65 V. The probe raised two more cases, and its
single-ended figures were reproduced with a second deck. The table below gives both.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 21
     - The probe found eta * Av of at most 0.265. At IBIAS_TOP/10 the transconductance pair's
       threshold then reaches the input multiplied by about 12, so a 5.5 mV (1 sigma) share
       needs about 460 um2 per device, about 1.5 pF on each VB node (3.2 fF/um2 measured at tt)
       and puts the VB pole near 23 MHz at gm3 of 213 uS.
     - high
     - None inside the baseline. The feasibility study confirms or refutes the case with the
       solver, then evaluates a lower VCM with the attenuator's B and L chosen by the solver, more
       DVA load current, a DVA load of lower threshold and last the mirrored polarity. The same
       probe starved the attenuator when supplied one diode drop below VDD (1 to 16 uA, full
       scale 0.06 to 0.37 V), so that lever is dropped unless the attenuator is resized with a
       lower VCM.
     - The solver's constraint table for the baseline (build/sizes.txt). Its search sets the areas
       for offset targets of 4.5, 13.5 and 40.5 mV at each common mode and then moves the other
       choices one at a time. Every trial misses both the offset and the time constants at the
       three corners that screen it (the search list in build/sizes.json), and the sizing it
       keeps, at the 40.5 mV target, reaches 40.9 mV and 53.6 ns over the eleven corners. The
       feasibility study confirms the case with the solver (doc/feasibility.rst, section 3.2: a
       multiplier of 12.4, 500 um2 per pair device and a VB pole of 7.8 to 8.7 MHz) and gives the
       constraint table of each lever (section 5). At IBIAS_TOP/10 on the chosen sizing, over the
       eleven corners, the dc bench gives a mean plus 3 sigma of 62.03 to 67.32 mV and the ac bench
       6.413 to 10.91 MHz. Both rows are missed (ota:spec:offset/schematic,
       ota:spec:gm_bandwidth/schematic, `signoff run` at 4889245, run S of doc/feasibility.rst).
   * - 22
     - With INN at 1.65 V and INP swept alone, both attenuator devices leave strong inversion as
       INP nears VDD - abs(Vtp). The probe put the committed attenuator's 5% point at 0.592 V
       (tt, 27 C), 0.542 V (fs, -40 C), 0.518 V (ss, -40 C) and 0.680 V (ff, 125 C), so the
       whole OTA cannot reach 0.6 V single-ended at VCM 1.65 V. The same cell gives 0.65 to
       0.86 V at VCM 1.4 V and 0.70 to 0.90 V at 1.3 V.
     - high
     - VCM is the design's own, chosen by the solver between 1.2 and 1.65 V, and single_ended,
       input_delta_v and out_delta_v are offsets from it. Where the solver's VCM puts OUT's low
       end below the improved Wilson's reach, the NMOS output becomes the wide-swing variant.
     - The stretch row attenuator_full_scale measures the attenuator's 5% point with balanced
       drive at 1.65 V only, and the single-ended swing test measures VA_P's rise but no 5%
       point. The solver chooses VCM from 1.2, 1.35, 1.5 and 1.65 V by its merit. For the
       default it takes 1.65 V, whose merit before the single moves lies 1% below that of 1.5 V,
       and the least of its predicted full scales over the drive and OUT cases lies between 0 and
       0.32 V at the eleven corners. At the sizing's VCM of 1.5 V the transfer bench with
       single_ended = 1 gives 0.285 to 0.537 V over the eleven corners, both span ends, both IREF
       ends and OUT at VCM and 0.6 V either side, so the whole OTA still does not reach 0.6 V
       single-ended (ota:spec:full_scale/schematic). The dc bench at out_delta_v -0.6 gives
       15.26 MOhm at least (ff_cold, top of the span, IREF 0.85), which meets 1 MOhm. Both come
       from `signoff run` at 4889245 (run S of doc/feasibility.rst). The attenuator bench still
       drives balanced only, so the attenuator's own single-ended 5% point is not measured.

5. Cases from the common-mode review
====================================

The change that leaves VCM to the solver was read on its own, with two short ngspice checks of the
committed attenuator, and raised five cases. Their figures are the ones that review gives, from
hand estimates and from those two checks. The table below gives each with the part that will cover
it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 23
     - With INN held and INP at VCM + 0.6 V, the attenuator's even-order error alone is -3.1 to
       -4.5% at VCM 1.2 to 1.4 V, and a DVA pair and a transconductance pair each sized to their
       own 5% add to it. Full scale is then about 0.32 V at ss, -40 C, VCM 1.3 V and the bottom
       of the span, and about 0.57 V at tt and the top of the span.
     - high
     - The solver checks the composed transfer of all four stages with an explicit share for each
       stage, and derives the DVA floor, the mirror multiplier and the areas from the shares.
     - The solver composes the transfer of all four stages in every case and records each stage's
       departure at 0.6 V (build/sizes.json). Its full scale is held to an ngspice transfer of the
       schematic at tt and ss_cold, both span ends, balanced and single-ended, within 20%
       (tests/test_ota_ngspice.py), one case a listed miss. The shares do not yet set the DVA
       floor or the areas, which follow fixed rules. The transfer bench in signoff meets 0.6 V only
       with balanced drive at the top of the span (0.627 to 1.122 V). Balanced drive at the bottom
       gives 0.347 to 0.557 V and single-ended drive 0.285 to 0.537 V at both ends. Single-ended
       drive gives at worst 0.299 V at ss_cold, bottom of the span, and 0.450 V at tt, top of the
       span (ota:spec:full_scale/schematic, `signoff run` at 4889245, run S of
       doc/feasibility.rst).
   * - 24
     - The committed W/L drawn as an NMOS attenuator with M1's bulk on its source reaches its 5%
       point at 0.35 to 0.49 V at tt and the cold corners, for VCM 1.2, 1.4 and 1.65 V. The kit
       has no nmosiHV PCell or model. The LVS deck extracts an nmosHV inside an isolbox as a
       device of its own, and Magic leaves the isolated p-well capacitance (about 70 fF per VA
       node) unvalued.
     - high
     - The mirrored polarity is the last lever. It is evaluated only once an NMOS attenuator with
       B and L chosen by the solver meets its single-ended share at five corners.
     - The feasibility study's attenuator grid (doc/feasibility.rst, section 5.6): the best NMOS
       attenuator keeps within its 2.5% share only to 0.37 V at five corners, so the gate fails and
       the mirrored polarity is not sized further.
   * - 25
     - In a lossy integrator the input OTA sources its peak current with OUT at VCM + 0.6 V. The
       sourcing device's overdrive rises by about 27%, which lowers the PMOS Wilson's ceiling by
       about 0.11 V, so a sizing with 50 mV of margin at rest passes every row and is 60 mV short
       of saturation at each positive peak.
     - high
     - The full_scale row runs at out_delta_v -0.6, 0 and 0.6 as well, 264 transfer runs over
       the eleven corners.
     - The transfer bench runs all 264 cases (`signoff run` at 4889245, run S of
       doc/feasibility.rst). In each of the 88 drive cases OUT at VCM + 0.6 V gives the lowest
       full scale, at worst 0.2853 V (fs_cold, bottom of the span, IREF 0.85, single-ended)
       against 0.2902 V with OUT at VCM and 0.2963 V at VCM - 0.6 V. The row is missed
       (ota:spec:full_scale/schematic). The attenuator has no OUT, so its bench does not bear on
       the case.
   * - 26
     - design/ota.toml sets common_mode_v = 1.65 and benches/attenuator.sp fixes the same value.
       The design that CI builds sits at the one VCM shown to fail, and the attenuator's gain is
       measured at a VCM other than the OTA's (0.323 at 1.65 V and 0.336 at 1.3 V, tt, in the
       ngspice checks of this review).
     - medium
     - The embedded default leaves VCM to the solver, and every bench reads VCM from the sizing.
     - design/ota.toml has no common_mode_v, so `make sizes` chooses it. benches/attenuator.sp
       reads VCM from build/netlist/ota_attenuator.param and the whole-OTA runs from
       build/sizes.json, both written from the sizing
       (tests/test_attenuator.py::test_bench_reads_common_mode_of_the_sizing,
       tests/test_make.py::test_design_content_drives_the_build). The four whole-OTA benches of
       signoff read VCM, IBIAS_TOP, the nominal IREF and the target gm from
       build/netlist/ota.param, which `make netlist` writes from the sizing (bench_parameters in
       src/aegle_size/ota.py). `signoff run` at 4889245 (run S of doc/feasibility.rst) ran them
       at the sizing's VCM of 1.5 V.
   * - 27
     - The grid search of case 21 gave the DVA 200 uA. With the attenuator (68 uA at ff, -40 C,
       VCM 1.65 V and 122 uA at 1.3 V) and the budget's minimum for the other branches, the total
       is 408 to 480 uA over VCM 1.65 to 1.2 V.
     - medium
     - Every search holds the supply limit, and the VB pole and the lever order are recomputed
       from the current that is left.
     - The solver's supply constraint at every corner and both IREF ends, held in every trial of
       its search; the default sizing draws 367 uA at ff_cold (build/sizes.txt), and the predicted
       supply current is held to ngspice within 15% (tests/test_ota_ngspice.py). The dc bench
       draws 281.32 to 311.30 uA with IREF 0.85 and 288.86 to 318.99 uA with IREF 1.15, at most
       318.99 uA at ff_cold, which meets 400 uA (`signoff run` at 4889245, run S of
       doc/feasibility.rst). At tt, tests/test_benches.py holds the figure within 0.01% to the
       sum of the branch currents and within 5% to the solver.

6. Cases from the measurements of the first whole-OTA sizing
=============================================================

The fourth review round measured the device tables and the first solver sizing against the kit,
read the changed plan once more (34 to 38), and tried an independent sizing at the top of the span
(39). The table below gives each finding with the test or run that covers it here, or the issue that
will. Figures of the default sizing come from `make sizes` at c58dd63 (build/sizes.txt and
build/sizes.json), and ngspice figures from tests/test_ota_ngspice.py and tests/test_otabench.py at
88c3857 on its netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 28
     - Between grid lines in weak and moderate inversion, and between lines of back bias and of
       1/L, the tables read 10 to 45% high in drain current, up to two times in subthreshold at
       about 1 V of back bias. Fingers of 1 um scaled from the 10 um reference miss by -25 to +55%.
       The offset model keeps only the threshold term. The accuracy check of section 2.1 of the
       README, run once against the tables and the linear look-up of commit c2bfa08, with its 48
       points per device drawn on those tables, puts Id within 5% at 23 nmos and 23 pmos points, with the worst at -43.8% (nmos, ff, -40 C,
       finger 0.61 um) and +59.3% (pmos, fs, 125 C, finger 0.82 um), and gds past 10% at 22 and 26
       points.
     - high
     - The look-up reads ln(Id) by monotone cubics along 1/L, Vsb and Vgs through the tabulated
       slopes, gm, gds and gmb as the slopes of the same cubics, and ln(gds) through four points.
       Nine narrower fingers from 0.5 to 8 um are swept at every length and every device is read at
       its drawn finger. The offset takes the kit's threshold, current-factor, W and L terms, read
       from its model files when the solver runs. The Vgs and Vsb grids were not refined, because
       the cubics brought every figure but two within its limit.
     - build/tables/accuracy.txt of `make tables` at 8c3cdb4: every Id, gm and Cgg within its limit,
       the worst at -4.20% (Id, nmos) and +4.72% (Cgg, nmos), and gds within 10% at 94 of 96 points.
       The two pmos gds misses, -17.8% and -13.2% near Vds 0.11 V in weak inversion, stand on
       signoff/pending (misses:tables:accuracy). build/tables/mismatch.txt of `make mismatch` at
       8c3cdb4: the model over a 1000-pair Monte Carlo from 0.947 to 1.004 at all twelve
       configurations. The sizing of c2bfa08 predicted again at 8c3cdb4 gives gm 47.20 uS at tt, top
       of the span, against 47.26 uS from an ngspice operating point of its netlist (50.17 uS
       before), and an offset sigma of 22.24 mV at the top and 41.10 mV at the bottom against the
       22.1 and 40.0 mV of the 200-sample Monte Carlo of finding 33 (18.18 and 38.70 mV before).
       The 15% comparisons of eta, Av, gm1, AI, gm and supply current with ngspice at eleven
       corners pass unchanged (tests/test_ota_ngspice.py).
   * - 29
     - The merit is the log of the factor by which each constraint misses, so the hopeless offset and
       time-constant rows dominate it, and the one-knob walk keeps k at 0, though the gm-law probe
       shows k near 3.5 cutting the slope error from 35% to 7%.
     - medium
     - Differential evolution with a fixed seed and count, a local polish and a ranking by priority
       replace the one-knob walk.
     - `make search` (src/aegle_size/search.py) writes design/ota.knobs.json, from which CI solves.
       tests/test_search.py holds that a short search reaches the optimum of a bowl on the knob grid
       and of a one-knob problem of the real sizing (IT alone, tt, against every step), and that a
       count-limited search gives the same trials on one worker as on two.
   * - 30
     - At the smallest mirror multiplier each side of the output mirrors carries 2.4 uA at the bottom
       of the span for a 50 uS target. A ratio sigma of 0.36% puts a PMOS mirror's pole near 4 MHz
       there and near 12 MHz at the top with the same device.
     - high
     - The solver judges the loaded gm bandwidth at both span ends and prints each stage's dynamic
       range (its linear range over its input-referred sigma) at both span ends and at the corners of
       highest and lowest gm. The front of offset against bandwidth at the supply limit belongs to
       the study.
     - The dynamic-range table of build/sizes.txt, which CI prints with the constraint table: at the
       bottom of the span the mirrors reach 102 to 106 and the DVA 24 to 35 against the 90 that
       0.6 V of full scale and 20 mV of 3-sigma offset need together (tests/test_solver.py holds the
       choice of corners in both orders). build/front.txt of `make front` at 2edcad4 gives the best
       loaded bandwidth found at each offset target for 50 and 100 uS; every point lies below
       10 MHz, worst over the screening corners (README section 2.5). With 198 trials a point is a
       lower bound. The feasibility study (doc/feasibility.rst, section 4) sets it beside the
       attempts, each a full search, none of which comes nearer than 16 mV of sigma or 9.1 MHz.
   * - 31
     - In the first solver sizing the DVA's IREF sinks MA7 and MA8 gave 12.7 mV of the 38 mV sigma
       at the bottom of the span, because their current error is compared with a pair current ten
       times smaller than at the top.
     - high
     - The resistive DVA load (lever 2) removes the sinks, and a load current that partly follows ID
       (k > 0) lowers IC3 / (ID/2).
     - The offset of every device at the null (build/sizes.json, offset_devices_mv): the default
       sizing's sinks give 8.1 mV of its 14.9 mV at tt, bottom of the span. Lever 2 of the
       feasibility study removes them and lowers the offset sigma to 16 to 19 mV against 30 mV
       (doc/feasibility.rst, section 5.2).
   * - 32
     - An AC run of the first sizing's netlist into 0.5 pF gave 8.4 MHz at the top and 12.1 MHz at
       the bottom (tt) against 6.5 and 3.6 MHz from the sum of node time constants. The loaded figure
       was about 0.75 of the short-circuit one, because the OTA's own output capacitance takes a
       share of the current.
     - high
     - The solver judges the loaded gm bandwidth from its network's AC response with the load on
       OUT, held at VCM at DC only, at both span ends, both IREF ends, balanced drive and INP alone
       at VCM and 0.6 V either side, at every corner (src/aegle_size/loaded.py). The time-constant
       sum is printed as a diagnostic. The junction capacitance of multi-finger devices now follows
       the kit's shared diffusions.
     - tests/test_ota_ngspice.py, an AC run of the netlist at tt, both span ends, IREF 0.85, four
       drives, within 15%. The default sizing reads 0 MHz in both, because the load takes only 0.519
       to 0.542 of gm in the band (ngspice 0.551 to 0.577), and the -3 dB frequencies from that
       share agree within 0.6% (0.778 to 0.964 MHz). tests/test_otabench.py holds a sizing of small
       devices (tests/cases/ota_sizes.json) within 3 dB: 11.73 against 11.81 MHz at the top of the
       span and 16.10 against 16.48 MHz at the bottom. tests/test_loaded.py checks the response of a
       hand-built network against its formula and the band edge 3 dB either side.
       aegle:solver:gm_bandwidth holds the row open. These figures are printed by
       `pytest -rP -k "loaded or case_loaded" tests/test_ota_ngspice.py tests/test_otabench.py`.
       The sizing of make search (netlist at 88dd1bf) comes within 3 dB at tt in seven of the
       eight cases: 21.44 to 23.99 MHz against 23.66 to 24.37 MHz at the top of the span and 4.81
       to 5.29 MHz against 5.21 to 5.70 MHz at the bottom. Its eighth case, bottom of the span with
       INP at VCM + 0.6 V, reads 0 against 2.905 MHz, because the load's share of gm, 0.697 in the
       solver and 0.742 in ngspice, lies on either side of 0.708; it stands as a listed miss.
   * - 33
     - At tt, 200 fixed-seed samples of the first sizing gave 22.1 mV against a predicted 18.2 mV at
       the top of the span, and a threshold-only run the same, so the sensitivities were short.
     - medium
     - Each operating point is moved to the input null, and the network refers the current of each
       device's threshold, current-factor, W and L terms, with the kit's own values, to the input.
     - tests/test_ota_ngspice.py, a 200-sample Monte Carlo of mos_tt_mismatch (seed 1, tt, both
       span ends) within 10%: 9.352 mV against 8.774 mV predicted at the top and 14.49 against
       14.87 mV at the bottom, printed by `pytest -rP -k offset_sigma_prediction
       tests/test_ota_ngspice.py`. At 200 samples a sigma has a standard error of 5%, so the bar is
       two of them wide and the fixed seed makes the verdict repeat. For the sizing of make search
       (88dd1bf) the same run gives 17.83 against 17.87 mV at the top and 28.75 against 30.46 mV at
       the bottom.
   * - 34
     - The gm_bandwidth row holds at the bottom of the span too, where the bound puts a PMOS mirror
       near 4 MHz and, with the whole 4.5 mV on the mirrors and a 100 uS target, still only 18.9 MHz.
     - high
     - The plan states the bound at the bottom and at the corners of lowest gm, ranks the top of the
       span first, and records three attempts at the bottom rows. A row out of reach stays printed
       with its best figure and the work goes on to layout.
     - The constraint table judges the loaded bandwidth at the bottom of the span at every corner.
       The bottom front of `make front` at 2edcad4 reaches at most 0.77 MHz (100 uS, 45 mV) and no
       trial meets 20 mV there. The feasibility study records six attempts, none above 9.1 MHz at
       the bottom of the span (doc/feasibility.rst, section 5). At tt_hot, bottom of the span, the
       ac bench gives 6.537 to 7.418 MHz over the three drives and both IREF ends, against 50 MHz
       (ota:spec:gm_bandwidth/schematic, `signoff run` at 4889245, run S of doc/feasibility.rst).
   * - 35
     - With the cancel sources at exactly ID/2 the midpoint diode of the resistive load carries only
       their error, so VB goes to a rail for one sign of it and above the pair's window for the
       other.
     - high
     - A wide midpoint diode carries a constant current from an IREF sink, at least five times the
       worst 3-sigma common-mode error, and the solver models VB_CM at both span ends.
     - The solver solves VB_CM and the midpoint from the tables at every corner and both span ends,
       and its eta, Av and gm of the resistive load meet ngspice within 1% at tt
       (tests/test_alternatives.py). Finding 42 shows the midpoint diode carrying 9.4 of 14.1 uA at
       the bottom of the span. The dc bench finds the input null in each of its 30 mismatch
       samples at every corner and both span ends, 660 in all, and the lowest gm of each set of 30
       is at least 0.78 of the highest (`signoff run` at 4889245, run S of doc/feasibility.rst).
       The bench prints neither VB_CM nor the midpoint diode's current, so neither is read over
       the samples.
   * - 36
     - 1/RL does not follow ID, so the resistive load behaves as k = 0, where the gm-law probe gave a
       34.8% slope error.
     - high
     - A diode-connected load carrying k ID sits in parallel with each resistor.
     - The solver's slope error at every corner: the chosen sizing reaches 29 to 43%, and a scan of
       the resistor from the lever 2 sizing shows it falling from 75% at 187 kOhm to 15% at 25 kOhm
       (doc/feasibility.rst, section 5.2). The tuning bench gives 25.57 to 42.83% over the eleven
       corners and both IREF ends, worst at ss_hot with IREF 0.85, against 10%. The row is missed
       on the chosen sizing (ota:spec:gm_linearity/schematic, `signoff run` at 4889245, run S of
       doc/feasibility.rst). Attempt A1, a 20 kOhm resistor in place of 86 kOhm, reaches 10.80%
       with about half the gm bandwidth (doc/feasibility.rst, section 9.3).
   * - 37
     - Misses normalised by their limit stop at 100% for a lower bound but not for an upper one, so a
       sizing with full scale 0 V ranks above one with 0.58 V at almost the same offset.
     - high
     - Symmetric log ratios, a zero on a lower bound scoring without limit, and a tier compared over
       its sorted misses.
     - src/aegle_size/constraints.py scores and tiers every constraint. tests/test_solver.py ranks
       B above A in both orders, by the exact order and by the sum that differential evolution
       minimises, and holds the tiers, the sorted misses and the supply limit apart. A loaded
       bandwidth of zero ranks by its own -3 dB frequency times its plateau's share of the 3 dB
       bound.
   * - 38
     - With a target gm of 100 uS, or tables moved by 10 to 45%, CI solves from knobs searched for
       other inputs and stays green, since the misses already stand on pending.
     - medium
     - The knob file records content digests of the design inputs, the constraint set and the table
       builder, and each row's predicted figure.
     - The knob file records the digests and figures, and `make sizes` stops on either
       (tests/test_knobfile.py: a copy of the inputs at 100 uS, a knob moved by a fifth, a knob off
       its step, a missing or garbled file, each with one line and no sizing written). Every design
       input reaches its constraint, and tests/test_solver.py changes tuning_span, linear_range_v and
       load_pf one at a time on the default sizing.
   * - 39
     - An independent sizing at the top of the span, 100 uS, five attempts, reached 35.1 MHz of loaded
       bandwidth with 33.0 mV of offset (mean plus 3 sigma), and at 50 uS met 50 MHz only at 43 mV.
     - high
     - The ranking balances the top-of-span misses over sorted log ratios, the study draws the front
       at the top and records its attempts, and rows that stay apart are printed unmet with their
       best figures.
     - The constraint table judges both rows at the top of the span. The top front of `make front`
       at 2edcad4 reaches 9.08 MHz (50 uS) and 6.61 MHz (100 uS) at 60 mV, worst over the screening
       corners; the searched default reaches 20.4 to 23.7 MHz at tt, top of the span, with 54 mV
       at 3 sigma (`make sizes` at 33978c7). The
       feasibility study records six attempts, whose best reaches 31.8 MHz at tt, top of the span,
       and 6.4 MHz at its worst corner (doc/feasibility.rst, section 5).

7. Cases from the review of the chosen architecture
===================================================

The feasibility study chose the wide-swing NMOS output, the resistive DVA load and the wide-swing PMOS
mirrors at the pair's drains, with VCM and the attenuator's eta and leg current searched
(doc/feasibility.rst, section 6). One fresh reviewer read the specification and the plan with that
change and ran ngspice on netlist/ota.spice of 88131f5, as `make netlist` wrote it from the chosen
knobs (VCM 1.5 V), at the eleven corners, both span ends, both ends of the IREF window and INP and OUT at VCM and
0.6 V either side of it. The table gives each finding. Start-up from a 10 us supply ramp, second
operating points, DC paths, the wells and bodies, output resistance (15 to 116 MOhm), gm at tt
(50.3 uS), supply current (at most 319 uA), the output swing of both output cascodes, the load
diodes' swing and the tails' margins showed no fault, and the resistor corners res_bcs and res_wcs
moved none of the figures. No Monte Carlo, extraction, noise or transient run was part of the review.
The review's decks were kept outside the repository, so its figures name that netlist and their
conditions only.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 40
     - The cascode bias VC comes from one diode on VSS, which copies neither the cascodes' body
       effect nor their inversion level. At the bottom of the span, input at its null and OUT at
       VCM, the NMOS output's MW1 lies 12 to 34 mV inside triode at every corner, and node C sits
       2.2 mV from node B, because MW4's drain is on NIN (0.64 V) and MW3's on OUT. The 0.30% ratio
       error gives 1.18 to 2.00 mV of systematic offset at the bottom of the span, against the
       1 mV budget.
     - medium
     - A replica bias: the diode at the cascodes' current density stacked on a triode copy of MW1
       whose gate is on VC. In an edited copy of the netlist (MC2 7.7/2.5 um in two fingers, MC3
       0.9/2.5 um) the review measured 0.16 to 0.64 mV at every corner and both IREF ends. The
       solver must set its sizes.
     - The solver's offset_systematic constraint reads 1.35 to 1.89 mV (aegle:solver:offset_systematic)
       and its saturation margin -75 mV at XN.MW2 (aegle:solver:saturation_margin). Not built yet:
       the replica bias in ota_cascode_n and ota_cascode_p (named in the row
       aegle:solver:offset_systematic).
   * - 41
     - The input node's voltage is the sum of Vds of MW1 and MW4, so the margins of MW1 at its peak
       current and of MW4 at its least current add to a sum that no cascode bias moves. At ff, 125 C
       with full-scale drive the sum is 42 mV (XN) and 81 mV (XP1) at the top of the span and 63
       and 77 mV at the bottom, under the 100 mV that two margins of 50 mV need.
     - medium
     - Twice the cascodes' width at equal L opens the sum to 109 mV (XN) and 153 mV (XP) at the
       top, with at most 0.34 mV of systematic offset. The bottom of the span at ff, 125 C stays
       at 82 to 97 mV, so the solver's margin rule in weak inversion needs review. Shorter
       cascodes add systematic offset through DIBL (1.17 mV at L = 1 um).
     - Not built yet: the cascode width as a sizing rule of the solver (named in the row
       aegle:solver:saturation_margin).
   * - 42
     - The midpoint diode MA9 is drawn at MA3's current density for the top of the span only, so
       VB_CM follows the MA3 and MA4 diodes. At tt, bottom of the span, each resistor carries a
       standing 2.35 uA (3.0 uA at IREF 1.15), MA3 carries 4.61 uA against k ID of 2.28 uA and MA9
       9.44 of the sink's 14.14 uA. VB_CM moves from 2.09 to 2.40 V over the span, and gm at the
       bottom of the span moves 5.5% over the IREF window against 1.3% at the top.
     - low
     - Equal source-gate voltages of MA9 and MA3 at the middle of the span halve the standing
       current at each end. The solver models that current as part of the load.
     - The solver's network carries the standing current already, since it solves VM and VB from
       the tables. Not built yet: the sizing rule for MA9 (named in the row aegle:solver:slope_error).
   * - 43
     - The cancel sources MA5 and MA6 are 7 um2 at L = 1 um. At tt a 1% step of MA5's current moves
       the null by 7.33 mV at the top of the span and 2.60 mV at the bottom, which with the kit's
       mismatch is 8.7 and 7.6 mV of input sigma from this pair of devices alone.
     - medium
     - MA5 and MA6, with MB3 to keep the ratio, about 165 um2 or more at a larger overdrive. Their
       gates are on PB, so their area adds no capacitance on VB beyond the drain.
     - The solver's offset record names the DVA load group (build/sizes.json, offset_sources_mv).
       Not built yet: the cancel sources' area as a knob of the offset shares
       (named in the row aegle:solver:offset_sigma).
   * - 44
     - With INP at VCM + 0.6 V, ss, 125 C, top of the span, the gm response rises 1.33 times
       (2.5 dB) above its value at 1 MHz, from capacitive feedthrough across the attenuator's M1 and
       M2. Balanced drive peaks by at most 1.07 times. The gm_bandwidth bench's 3 dB window lets it
       pass, and it raises a filter's Q. The attenuator was not part of the change.
     - low
     - The solver's network holds the overlap capacitances already. The AC bench flags any peaking
       above 0 dB.
     - The ac bench prints gm_peaking_db against the DC short-circuit gm: at most 2.16 dB, at ss_hot,
       top of the span, INP at VCM + 0.6 V, inside the 3 dB window (`signoff run` at 4889245,
       run S; named in the row ota:spec:gm_bandwidth/schematic). The peaking itself is not fixed.
   * - 45
     - After the review: OUT tied to INN has a second DC state at VDD, with the attenuator cut off.
     - low
     - Beyond VCM +- 0.6 V, so no row misses. The README gives the input range.
     - No testbench closes the loop.
