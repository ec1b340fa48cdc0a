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
signoff/pending that holds it open.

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
     - Not built yet: the solver step (aegle:solver) with its pole list against an AC run at tt,
       and the 30-sample offset and AC runs at ss_hot.
   * - 2
     - The DVA pair's offset area puts about 350 fF on VA, where the attenuator gives 82 to 87 uS:
       27 to 39 MHz, lower at 125 C. The transconductance pair puts 0.5 to 0.6 pF on VB.
     - high
     - The attenuator is sized for its pole at the hot corners and its current is counted at
       ff_cold. The hand calculation of ota_attenuator gives 140 uS on VA at 25 uA a leg, about
       100 MHz with 220 fF.
     - Not built yet: AC probes of VA and VB at tt_hot and ss_hot come with the whole OTA
       (aegle:benches-full), the supply_current row at ff_cold (ota:spec:supply_current).
   * - 3
     - At tt, top of the span, the stacked PMOS Wilson device sees 0.83 V of back bias, so the
       window for VB is empty before any signal.
     - high
     - Every PMOS whose source is off VDD sits in its own n-well tied to its source.
       In ota_attenuator each M1 half has its own n-well on VA.
     - LVS of ota_attenuator (signoff lvs) matches M1's bulk on VA_P and VA_N. The operating-point
       testbench of MA1/2, MI1/2 and the Wilson devices is built with the solver (aegle:solver).
   * - 4
     - With eta 0.3, a 0.6 V input puts 0.18 V on the DVA pair at every IBIAS, so at
       IBIAS_TOP/10 the pair needs Vov of 0.29 V. Full scale at the bottom of the span is about
       0.26 V.
     - high
     - Vov of the DVA pair at IBIAS_TOP/10 is a solver constraint at every corner.
     - Not built yet: the transfer testbench at ibias_fraction 0.1 at ss_cold and ff_hot
       (aegle:benches-full, ota:spec:full_scale).
   * - 5
     - Weak inversion at IBIAS_TOP/10 puts each pair's gm about 19% below the square-root law, so
       the slope error is about 31% against 10%.
     - high
     - A floor on each pair's inversion coefficient at IBIAS_TOP/10, and the DVA load current
       IC3 + k * ID with k as a solver variable.
     - Not built yet: the table test of sqrt(10) * gm(I/10) / gm(I) (aegle:tables) and the tuning
       testbench at ss_hot and ff_cold (ota:spec:gm_linearity).
   * - 6
     - A 5% test against a line through the origin trips at the null, and a systematic offset
       trips it below 20 Vos, so the figure reports the sweep step.
     - high
     - Full scale is measured from the null, outward in both directions, excluding the null.
       Fixed in src/aegle_size/fullscale.py.
     - tests/test_fullscale.py (tanh transfer with 0, +1, -1 and 10 mV of offset on a 1 mV grid
       agrees within one step) and the attenuator_full_scale row at seven corners.
   * - 7
     - A three-device Wilson's drains differ by one Vgs, about 10 mV of systematic offset at the
       input against 1 mV.
     - high
     - Improved four-device Wilson mirrors.
     - Not built yet: the offset testbench with no mismatch at all seven corners
       (ota:spec:offset).
   * - 8
     - Sigma 5.9 mV with 2 mV systematic gives mean plus 3 sigma above 20 mV for about 43% of seed
       sets.
     - medium
     - The offset budget is 4.5 mV (1 sigma) with at most 1 mV systematic. The attenuator's hand
       sizes take a 2.0 mV share of it.
     - Not built yet: the solver's sigma against the offset row (aegle:solver, ota:spec:offset).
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
     - signoff rebuilt for netlist/ota_attenuator.spice. The LEF fault comes with the first LEF
       (no block is handed over with a LEF yet).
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
the shortest run that shows them where a built block serves.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 13
     - The bandgap's binding rows only bound collector-emitter voltage. A core left in its
       zero-current state, or a live one whose IREF is twice the intended value, passes all of
       them, and a start-up that relies on the 1 us ramp fails on a slow lab supply.
     - high
     - The bandgap benches must fail unless VREF and IREF settle inside stated windows at every
       corner after 1 us and 10 ms ramps, and the OTA rows run at both ends of the IREF window.
     - Not built yet: the rule stands in the aegle:bandgap row of signoff/pending.
   * - 14
     - In a filter one input sits at 1.65 V while the other swings from 1.05 V to 2.25 V, but every
       bench drives the inputs balanced to 1.95 V at most. The single-ended swing test shows VA_P
       rising by 89 mV between 1.95 V and 2.25 V at tt, 27 C (87 mV at ss, 125 C and 92 mV at ff,
       -40 C), beyond the DVA pair's 50 mV margin.
     - high
     - Solver constraints and benches with one input at 1.65 V, the other and OUT swept from
       1.05 V to 2.25 V, with full scale and output resistance required to hold.
     - tests/test_attenuator.py (single-ended swing against eta * 0.3 V). The DVA, the Wilson
       output and the whole-OTA benches are not built yet (aegle:solver, aegle:benches-full).
   * - 15
     - Headroom is checked only at tt, ss and ff, where NMOS and PMOS threshold shifts cancel. At
       a skewed corner the DVA pair loses about 115 mV and the transconductance pair about 100 mV.
     - high
     - The kit's sf and fs sections at -40 C and 125 C become solver constraints, and every OTA
       bench runs there before layout. The attenuator is PMOS only, so it has no skew of its own.
     - Not built yet: the rule stands in the aegle:solver and aegle:benches-full rows.
