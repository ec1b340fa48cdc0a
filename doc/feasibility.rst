.. ==============================================================================
.. feasibility.rst : feasibility study and choice of the OTA architecture
.. ==============================================================================

=====================================
Feasibility study and architecture
=====================================

1. Result
=========

The embedded default is not feasible in any architecture that this study ran. Every attempt meets
gm error and supply current and keeps the output resistance above 1 MOhm, and at its worst corner
every attempt misses the offset sigma by a factor of 4 or more and gm bandwidth by a factor of 7.9
or more (runs B0 to L5, section 5).
Gm linearity, full scale and pair inversion at the bottom of the span miss as well. The analysis of
architecture section 1.5 expected offset and gm bandwidth out of reach together, and the attempts bear
it out: no lever brings either row within a factor of four of its limit while the supply stays within
400 uA.

The chosen architecture is that of lever 5: the wide-swing NMOS output, the resistive DVA load and
the wide-swing PMOS mirrors at the pair's drains, with VCM and the attenuator's eta and leg current
chosen by the solver (1.5 V, 0.40 and 22.5 uA for the embedded default). Against the baseline it
lowers the offset sigma from 31.6 to 18.3 mV and brings the loaded gm bandwidth within 3 dB at every
corner (6.4 MHz at its worst, 31.8 MHz at tt at the top of the span) at 319 uA, and it gives up gm
linearity (42.9 against 14.4% slope error) and 1.9 mV of systematic offset (runs B0, L5 and F5).
netlist/ota.spice is its netlist, written by make netlist from the knobs of run D.

The whole-OTA testbenches bear the solver out on the schematic at every corner (section 9, run S).
Supply current, output resistance and gm error are met, and gm linearity (42.83%), full scale
(0.285 V), gm bandwidth (6.41 MHz) and offset (67.3 mV, mean plus 3 sigma) are missed. One attempt
at each missed row (section 9.3) met none of them, and the attempt at gm linearity came nearest,
with 10.80% at half the bandwidth.

Every figure below names its run, and section 8 lists the runs.

2. The baseline
===============

2.1 Binding rows of the embedded default
----------------------------------------

The embedded default before this study (design/ota.toml and the knobs of make search at e379cdd) is the
baseline of architecture section 1.2 at VCM 1.5 V. The table gives, for each binding row of the
specification, the solver's figure at its worst corner and condition, the margin against the limit
and the constraint that binds it. Every figure comes from run B0 (doc/feasibility/baseline.txt) but the
output resistance, which comes from run F0.

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 12 32

   * - Row
     - Limit
     - Worst figure, corner and condition
     - Margin
     - Bound by
   * - supply_current
     - <= 400 uA
     - 338.6 uA, ff_cold, top
     - +61.4 uA
     - met
   * - gm_linearity
     - <= 10 %
     - 14.44 %, ss_hot
     - -4.44 %
     - both pairs in moderate inversion at the bottom of the span (pair_inversion 3.9 to 8.4 against 10)
   * - full_scale
     - >= 0.6 V
     - 0.336 V, tt_cold, bottom, IREF 0.85, single-ended, OUT at VCM + 0.6 V
     - -0.264 V
     - the DVA pair, whose own 1% share ends at 0.24 to 0.33 V (dynamic range table of B0)
   * - gm_bandwidth
     - >= 50 MHz
     - 0 MHz at tt, bottom, IREF 0.85, INP at VCM + 0.6 V, where the load takes 0.702 of gm in the
       band; 4.7 to 5.2 MHz in the other conditions at the bottom of the span, 20.4 to 23.7 MHz at
       the top
     - -50 MHz
     - the output mirrors at the bottom currents (own -3 dB frequency 5.1 to 7.0 MHz at tt) and their
       drains' capacitance on OUT
   * - offset
     - mean +/- 3 sigma within 20 mV; the solver holds sigma to 4.5 mV
     - sigma 31.61 mV, ss_hot, bottom
     - -27.1 mV
     - the DVA's IREF sinks and loads (24.5 mV), the DVA pair (12.8 mV) and the transconductance pair
       (12.9 mV) at the bottom of the span
   * - output_resistance
     - >= 1 MOhm
     - 12.5 MOhm, ss_cold, top, IREF 0.85, OUT at VCM - 0.6 V
     - +11.5 MOhm
     - met at the null; the NMOS Wilson's output device is 52 mV short of its 50 mV saturation margin
       at ss_cold with OUT at VCM - 0.6 V and Vid at -0.6 V
   * - gm_error
     - within 10 %
     - 51.87 uS at tt, +3.7 %
     - +6.3 %
     - met

The constraint table of B0 at every corner is doc/feasibility/baseline.txt. Offset misses by a factor of
seven and gm bandwidth by more than ten.

3. The two estimates of section 1.5
===================================

3.1 The attenuator's own single-ended full scale at VCM 1.65 V
--------------------------------------------------------------

Design review finding 22 found the committed attenuator alone reaching its 5% point at 0.52 to 0.68 V
single-ended at VCM 1.65 V. The study sized the baseline at VCM 1.65 V (run B1) and swept its
attenuator alone, INN at VCM and INP over +/- 0.9 V, in the solver's network and in ngspice (run F1).
The table gives the least |Vid| at which VA_P - VA_N departs 5% from its own small-signal line.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Solver (V)
     - ngspice (V)
     - Side
     - eta at the null
   * - tt
     - 0.606
     - 0.606
     - +
     - 0.379
   * - tt_cold
     - 0.576
     - 0.575
     - +
     - 0.385
   * - tt_hot
     - 0.646
     - 0.650
     - +
     - 0.372
   * - ss_cold
     - 0.528
     - 0.523
     - +
     - 0.381
   * - ss_hot
     - 0.600
     - 0.605
     - +
     - 0.369
   * - ff_cold
     - 0.618
     - 0.618
     - +
     - 0.389
   * - ff_hot
     - 0.687
     - 0.692
     - +
     - 0.375
   * - sf_cold
     - 0.598
     - 0.598
     - +
     - 0.387
   * - sf_hot
     - 0.667
     - 0.672
     - +
     - 0.373
   * - fs_cold
     - 0.554
     - 0.551
     - +
     - 0.383
   * - fs_hot
     - 0.624
     - 0.628
     - +
     - 0.370

The estimate is confirmed. The attenuator alone misses 0.6 V at tt_cold, ss_cold, sf_cold and fs_cold,
ss_cold being lowest at 0.528 V (0.523 V in ngspice), and it reaches 0.6 V only at the hot corners and
at tt. Its error always trips first on the high side, where INP nears VDD - |Vtp|. The solver and ngspice
agree within 1% at every corner. With the attenuator's half share of the 5% (2.5%), the same cell at
VCM 1.65 V reaches only 0.34 V (dynamic range table of B1).

3.2 The VB pole once offset at the bottom sets the pair's area
--------------------------------------------------------------

Design review finding 21 estimated eta * Av at 0.265, a threshold multiplier of about 12 for the
transconductance pair at the bottom of the span, about 460 um2 per pair device for a 5.5 mV share, about
1.5 pF on each VB node and a VB pole near 23 MHz. The study took the solver's sizing at VCM 1.65 V (run
B1), grew the pair at equal W/L until its own input-referred sigma at the bottom of the span was 5.5 mV,
and read the network at tt, 27 C (run F1).

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 12 12 10 10 10

   * - Sizing
     - Span
     - eta Av
     - 1 / (eta Av)
     - Pair sigma (mV)
     - C of VB (fF)
     - VB pole (MHz)
     - gm bandwidth (MHz)
     - Short-circuit (MHz)
   * - as searched
     - top
     - 0.196
     - 5.09
     - 4.87
     - 891
     - 17.07
     - 12.5
     - 24.3
   * - as searched
     - bottom
     - 0.081
     - 12.36
     - 11.53
     - 823
     - 14.66
     - 4.32
     - 7.7
   * - pair grown
     - top
     - 0.196
     - 5.09
     - 2.32
     - 2060
     - 8.72
     - 1.92
     - 12.7
   * - pair grown
     - bottom
     - 0.081
     - 12.36
     - 5.50
     - 1770
     - 7.78
     - 3.23
     - 6.32

The estimate is confirmed and the shortfall is larger than estimated. The multiplier is 12.4 at the
bottom of the span, as estimated. The pair needs 500 um2 per device (4.1 times its searched area), which
puts 1.8 to 2.1 pF on VB and the VB pole at 8.7 MHz at the top of the span and 7.8 MHz at the bottom,
about six times short of 50 MHz rather than two. eta * Av is 0.196 at the top and 0.081 at the bottom,
below the probe's 0.265, because this DVA draws 85 uA (ID of 65 uA and two IC3 of 10 uA) against the
probe's 200 uA. The loaded
gm bandwidth falls from 12.5 to 1.9 MHz at the top, while the whole offset sigma falls only from 27.5 to
25.5 mV at the bottom, since the pair was one source among five.

4. Offset against gm bandwidth
==============================

The front of make front at 2edcad4 (run B2, doc/feasibility/front_baseline.txt) gives the best loaded gm
bandwidth that the search found for each 3-sigma offset target at the supply limit, screened at tt,
ss_hot, ff_cold and fs_cold, at both ends of the span and for target gm of 50 and 100 uS. No trial met
10 mV at either end, against the specification's 20 mV for the mean plus 3 sigma. At the bottom of the
span the ranked bandwidth stays below 1 MHz for every target, and at the top it rises from 0.90 MHz at
20 mV to 9.1 MHz at 60 mV (50 uS). The front is a short search (three members per knob, two
generations per point), so its figures are lower bounds of the trade. The attempts of section 5, each a
full search, stay far from both limits: the best worst-corner offset sigma of any attempt is 18.3 mV
(55 mV at 3 sigma) and the best worst-corner gm bandwidth 6.4 MHz, both of lever 5.

The experiment of section 3.2 is one more point of the trade at tt: four times the pair's area buys 2 mV
of sigma at the bottom of the span and costs 10.6 MHz of loaded bandwidth at the top.

5. Attempts
===========

Each attempt is a design file in doc/feasibility/ with its knob file from make search (seed 1, population
5 per knob, six generations, a polish of 40 trials), solved at every corner by make sizes. The attempts
take the levers in the order of architecture section 1.5; each keeps the levers before it that ranked
better. Their constraint tables at every corner are the .txt files of the same name.

The table below gives each attempt's worst figure of every constraint over the eleven corners, both
ends of the span and every condition, from the runs of section 8. An asterisk marks a miss. L3's gm
target is 100 uS; L4 is a scan of one knob and is given in section 5.4.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Constraint (limit)
     - B0
     - B1
     - L1
     - L2
     - L3
     - L5
   * - gm_target (within 10% of 50 uS)
     - 51.87
     - 50.66
     - 50.97
     - 50.84
     - 98.67
     - 50.45
   * - supply_current (<= 400 uA)
     - 338.6
     - 357.3
     - 385.5
     - 395.8
     - 394.6
     - 319
   * - offset_sigma (<= 4.5 mV)
     - 31.61 *
     - 28.75 *
     - 30.49 *
     - 19.19 *
     - 40.1 *
     - 18.3 *
   * - offset_systematic (<= 1 mV)
     - 0.032
     - 0.05039
     - 0.5086
     - 2.112 *
     - 0.3498
     - 1.888 *
   * - gm_bandwidth (>= 50 MHz)
     - 0 *
     - 3.392 *
     - 3.855 *
     - 2.517 *
     - 0 *
     - 6.367 *
   * - dva_overdrive (>= floor V)
     - 0.03215
     - 0.05913
     - 0.04001
     - 0.03526
     - 0.06714
     - 0.03793
   * - pair_inversion (>= 10 IC)
     - 3.881 *
     - 1.774 *
     - 0.6839 *
     - 3.919 *
     - 0.2339 *
     - 2.686 *
   * - saturation_margin (>= 0.05 V)
     - -0.05161 *
     - -0.1252 *
     - -0.1329 *
     - -0.09833 *
     - -0.1853 *
     - -0.07458 *
   * - load_swing (<= 0.5 of DC)
     - 0.4742
     - 0.4718
     - 0.3031
     - 0.8166 *
     - 0.2564
     - 0.4437
   * - margin_sum (>= 0.1 V)
     - 0.4978
     - 0.5145
     - 0.2792
     - 0.6022
     - 0.2803
     - 1.291
   * - full_scale (>= 0.6 V)
     - 0.3359 *
     - 0.322 *
     - 0.3315 *
     - 0.3346 *
     - 0.2447 *
     - 0.2798 *
   * - slope_error (<= 10 %)
     - 14.44 *
     - 13.95 *
     - 12.86 *
     - 75.17 *
     - 19.44 *
     - 42.89 *

5.1 Lever 1: a lower VCM, the attenuator for its share, the wide-swing output
------------------------------------------------------------------------------

The solver gained three knobs for this lever: the attenuator's target eta (0.2 to 0.55) and leg
current (15 to 40 uA), from which B and L follow as before, and the cascode bias of the wide-swing
NMOS output. The wide-swing output (cells ota_mirror_nw and ota_cascode_n) is a cascode mirror whose
cascode gates sit at VC, drawn by a copy of IBIAS into a diode at two overdrives and the cascode knob
above its threshold, so that OUT reaches down to two saturation voltages. It is needed wherever VCM -
0.6 V lies below the improved Wilson's Vgs + Vdsat, which the baseline shows: at VCM 1.5 V its NMOS
Wilson output device is 52 mV short of its saturation margin at ss_cold with OUT at 0.9 V (B0).

The search (run L1, doc/feasibility/lever1_wide_swing.txt) chose VCM 1.5 V, eta 0.23 and a leg of
30 uA. The lower eta gives the DVA pair a smaller input and halves the DVA pair's offset at the top of
the span (9.0 against 14.1 mV at tt), but the lower gain raises every later stage's multiplier, so the
transconductance pair gives 17 mV at the bottom and the total stays at 30.5 mV. The loaded gm bandwidth
comes within 3 dB at every corner, 3.9 to 5.7 MHz, where B0 never did. The search's cascode bias of
0.25 V leaves the input-side cascode of the wide-swing output in triode at ff_hot (-0.133 V of margin),
a corner that the search does not screen; the full scale is still set by the DVA pair at the bottom of
the span (0.33 V). Attenuator alone, the lever does what section 1.5 expects: on the study's grid (run
F6) the PMOS attenuator at VCM 1.2 V, B 6 and L 6 um keeps within 2.5% out to 0.57 V and within 5%
beyond 0.9 V at five corners.

5.2 Lever 2: the resistive DVA load
-----------------------------------

The DVA load became an rppd pair from VB_P to VB_N (cell ota_dva_r), its midpoint VM on a wide PMOS
diode fed by one IREF sink (IC3), with diodes carrying k ID beside the resistors and the cancel
sources carrying the rest of ID/2. The sink is common to both sides. The solver reads the kit's rppd
(sheet resistance of res_typ, temperature coefficients, end resistance and capacitance, each by name
from the kit's model files) and matches ngspice within 0.1% in value and 2% in capacitance
(tests/test_resistor.py); eta, Av and gm of the alternatives match ngspice within 1% at tt at both span
ends (tests/test_alternatives.py). The MOS corners name no resistor corner, so the resistors stay at
res_typ at every corner, and the +/-10% of the res corners is not in these figures. The resistors'
own mismatch is not in the solver's offset either, which sums the transistors' terms only.

On lever 1, the search (run L2, doc/feasibility/lever2_resistive.txt) chose VCM 1.3 V, eta 0.42, 187 kOhm
and k 0.22. The offset sigma falls to 15.5 to 19.2 mV, the lowest of the attempts before it, because the per-side
sinks are gone (the DVA load group gives 13.2 mV at the bottom of the span against 19.7 mV in L1).
The gm law collapses to a slope error of 58 to 75%, as design review finding 36 foresaw: the diodes
beside 187 kOhm carry most of the load's conductance and follow ID, so Av no longer follows sqrt(ID)
(gm at the bottom of the span is 9.7 uS, a fifth of the top's rather than a tenth). The loaded gm
bandwidth is 2.5 to 3.0 MHz, the systematic offset 1.3 to 2.1 mV, and the load swing reaches 0.82 of the
diodes' DC current. A scan of the resistor from that sizing (run L2R,
doc/feasibility/lever2_load_resistor.txt) shows the trade the search made: at 25 kOhm the slope error is
15.5% and the offset sigma 21.9 mV, at the cost of the bandwidth (1.1 MHz) and of 3.9 mV of systematic
offset.

5.3 Lever 3: a target gm of 100 uS
----------------------------------

On lever 1 (the diode load, which the search's own merit ranked above lever 2 at its screening
corners), the design inputs at 100 uS (run L3, doc/feasibility/lever3_gm100.txt) give the worst table of
the study: offset sigma 37.6 to 40.1 mV, no condition within 3 dB, slope error up to 19.4% and full scale
0.24 V, at 394.6 uA. Twice the gm at the same supply halves every current's share per uS, so the mirror
multiplier (AI IT / 2 gm) and the pairs' inversion fall, and the DVA pair's floor at the bottom of the
span is missed by more. The lever is rejected for the embedded default, whose target stays 50 uS.

5.4 Lever 4: more DVA load current, and a load of lower threshold
-----------------------------------------------------------------

With the resistive load, more load current costs no supply current: k moves ID/2 from the cancel source
to the diode beside the resistor. A scan of k from the lever 2 sizing (run L4,
doc/feasibility/lever4_load_current.txt, 0.22 to 0.41) leaves the offset sigma at 19.0 to 19.5 mV,
lowers the bandwidth from 2.5 to 0.9 MHz and the full scale from 0.335 to 0.271 V, and raises the slope
error to 80 to 83%. With the diode load each microampere of IC3 costs two of supply, and lever 1's sizing
has 14.5 uA left at ff_cold; its search already ranged IC3 over 5 to 40 uA and chose 15 uA. The lever is
rejected. A load of lower threshold was not run: the kit's only thick-oxide PMOS is sg13_hv_pmos, and
its thin-oxide sg13_lv_pmos would need device tables, mismatch terms and a layout of its own in a 3.3 V
block, whose gate-oxide limit a load one Vsg below VDD holds only while the DVA is biased.

5.5 Lever 5: the wide-swing PMOS input mirror
---------------------------------------------

On levers 1 and 2, which rank above every attempt before them in the solver's exact order (section
6), the improved Wilson mirrors at the pair's drains became wide-swing cascode mirrors of ratio AI
(cells ota_mirror_pw and ota_cascode_p). The pair's drain then sits one Vsg below VDD instead of two,
and the cascodes sit in their own n-wells on their sources. Their gates are on VCP, drawn by an NMOS
copy of IBIAS out of a PMOS diode at two overdrives and the cascode knob below VDD.

The search (run L5, doc/feasibility/lever5_input_mirror.txt) chose VCM 1.5 V, eta 0.40, a leg of
22.5 uA, ID 80 uA, IT 35 uA, AI 2, 86 kOhm and k 0.28. The freed headroom shows as a margin sum of
1.29 V against 0.28 to 0.60 V before it, and the search spent it on a smaller IT at a larger AI. The
offset sigma is 16.8 to 18.3 mV, the loaded gm bandwidth 6.4 to 9.1 MHz at the bottom of the span
(31.8 MHz at tt at the top, run F5), and the supply current 288.7 to 319 uA. The slope error is 29 to
43%, the systematic offset 1.35 to 1.89 mV and the full scale 0.28 to 0.41 V, set by the
transconductance pair at the bottom of the span (0.18 V of its own 1% share at ff_cold). The NMOS
output's MW2 is 75 mV short of its saturation margin at ff_cold, top of the span, with OUT at VCM -
0.6 V and Vid at -0.6 V.

5.6 Lever 6: the mirrored polarity
----------------------------------

Architecture section 1.5 and design review finding 24 run the mirrored polarity only once an NMOS
attenuator with B and L of the solver's choice meets its single-ended share at five corners. On the
study's grid (run F6, doc/feasibility/attenuator_grid.txt: VCM 1.2, 1.4 and 1.65 V, B 0.5 to 6, L 1
to 6 um, W2 of 8 um, at tt, ss_cold, fs_cold, sf_cold and ff_hot) the best NMOS attenuator with M1 on its
own p-well keeps within its 2.5% share only out to 0.37 V (VCM 1.65 V, B 0.5, L 1 um), and within 5% out
to 0.64 V at best, against 0.57 V and beyond 0.9 V for the PMOS attenuator of the same grid. The gate
fails, so the mirrored polarity was not sized further; it would also need nmosHV devices in isolboxes,
which the kit's LVS deck extracts as a device of its own.

6. Choice
=========

The attempts are ranked in the solver's exact order, the order that its search uses: every
constraint at the top of the span first, each tier compared over its sorted misses as log ratios,
then the bottom of the span, then the supply current. The table gives the largest misses of each
tier (run R).

.. list-table::
   :header-rows: 1
   :widths: 10 35 35 20

   * - Attempt
     - Top of the span
     - Bottom of the span
     - Supply (uA)
   * - L5
     - 1.324 1.246 0.634 0.418
     - 2.061 1.456 1.403 1.314 ...
     - 319.0
   * - L2
     - 1.450 1.448 1.168 0.276 ...
     - 2.989 2.017 1.483 1.296 ...
     - 395.8
   * - B0
     - 1.515 1.153 1.016 0.470
     - 3.140 1.950 0.947 0.580 ...
     - 338.6
   * - B1
     - 1.752 1.719 1.530 0.405
     - 2.691 1.855 1.730 0.622 ...
     - 357.3
   * - L1
     - 1.829 1.219 1.218 0.486
     - 2.683 2.563 1.913 0.676 ...
     - 385.5
   * - L3
     - 2.353 2.351 1.580 0.897
     - 3.755 3.484 2.187 0.876 ...
     - 394.6

Lever 5 ranks first on both tiers' largest misses, and it is the recommended architecture. Two of its
costs are the resistive load's and the wide-swing mirrors'. The slope error of 29 to 43% comes from
the diodes carrying k ID beside 86 kOhm, which make the load's conductance follow ID, and section 5.2
shows that a smaller resistor brings the gm law back at the cost of bandwidth, a trade that the
ranking weighs below the top-of-span rows. The systematic offset of 1.35 to 1.89 mV comes from the
wide-swing mirrors, whose single-diode cascode biases leave the NMOS output's MW1 in triode at the
bottom of the span (design review finding 40).

The change was reviewed by one fresh reviewer with the specification, the plan and the netlist
(doc/design_review.rst, section 7, findings 40 to 44). The review found start-up, the wells and
bodies, the output resistance (15 to 116 MOhm), gm at tt and the supply current in order, and found
five faults, none of which reverses the choice: the cascode bias and the saturation window of the
wide-swing mirrors, the midpoint of the resistive load, the cancel sources' area, and gm peaking from
the attenuator's feedthrough. Each stands open in signoff/pending, named in the row of the
constraint or specification row that it moves.

7. Rows out of reach
====================

Offset and gm bandwidth stay out of reach together, as architecture section 1.5 expects. The best
worst-corner offset sigma of any attempt is 18.3 mV against 4.5 mV and the best worst-corner gm
bandwidth 6.4 MHz against 50 MHz, both of L5. The chosen sizing shows why at the bottom of the span: at tt its output
mirrors alone give 8.4 mV (NMOS) and 6.1 mV (PMOS), the transconductance pair 9.6 mV and the DVA's
load 8.9 mV, each near twice the whole budget, and the mirror bound of section 1.5 (f = K I sigma^2)
puts a mirror's pole at a few megahertz at the bottom currents for the ratio sigma that the budget
needs. Growing any one of them for its share moves its pole down in proportion, as section 3.2
measured for the pair. Every lever of section 1.5 was run, and six recorded attempts leave both rows
short by factors of 4.1 and 7.9 at their best.

Full scale is set at the bottom of the span by the DVA pair (B0, L1, L2) or the transconductance pair
(L5), whose overdrive falls with IBIAS while eta times the input does not. Its best figure is 0.336 V
(B0). Gm linearity's best figure is 12.9% (L1), and it rests on both pairs leaving square law at the
bottom of the span, where no attempt reaches the inversion floor of 10 (best 3.9, L2). These rows, the
saturation margin (best -52 mV, B0) and the systematic offset stand unmet on signoff/pending with the
chosen sizing's figures, and the work goes on to the whole-OTA testbenches with that sizing.

8. Runs
=======

Every figure of this study names one of the runs below. A run at a commit other than the one that made
its knob file used a worktree of that commit with the shared tables.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Run
     - Command
     - Output
   * - B0
     - make sizes at 7c885c6 (knobs of make search at e379cdd)
     - doc/feasibility/baseline.txt
   * - B1
     - python -m aegle_size.search build doc/feasibility/baseline_vcm1v65.toml at 7c885c6, then
       python -m aegle_size.solver build doc/feasibility/baseline_vcm1v65.toml
       doc/feasibility/baseline_vcm1v65.knobs.json at 7c885c6
     - doc/feasibility/baseline_vcm1v65.txt and .knobs.json
   * - B2
     - make front at 2edcad4
     - doc/feasibility/front_baseline.txt
   * - L1
     - the search and the solver as in B1 on doc/feasibility/lever1_wide_swing.toml at 8a2728d
     - doc/feasibility/lever1_wide_swing.txt and .knobs.json
   * - L2
     - the same on doc/feasibility/lever2_resistive.toml at cf701c6
     - doc/feasibility/lever2_resistive.txt and .knobs.json
   * - L2R
     - python -m aegle_size.feasibility scan build doc/feasibility/lever2_resistive.toml
       doc/feasibility/lever2_resistive.knobs.json load_r_kohm 187 100 50 25 12 at 9f9eb1b
     - doc/feasibility/lever2_load_resistor.txt
   * - L3
     - the search on doc/feasibility/lever3_gm100.toml at 92b7dde, the solver at f7bf115
     - doc/feasibility/lever3_gm100.txt and .knobs.json
   * - L4
     - the scan of L2R with k 0.21875 0.28125 0.34375 0.40625 at 9f9eb1b
     - doc/feasibility/lever4_load_current.txt
   * - L5
     - the search on doc/feasibility/lever5_input_mirror.toml at 79f8083, the solver at 9f9eb1b
     - doc/feasibility/lever5_input_mirror.txt and .knobs.json
   * - F0, F1, F5
     - python -m aegle_size.feasibility report build SIZES.json DESIGN.toml at 9f9eb1b on the sizes
       records of B0, B1 and L5; it runs ngspice for the attenuator alone at every corner
     - doc/feasibility/baseline.figures.txt, baseline_vcm1v65.figures.txt,
       lever5_input_mirror.figures.txt
   * - F6
     - python -m aegle_size.feasibility attenuators build at 9f9eb1b
     - doc/feasibility/attenuator_grid.txt
   * - R
     - python -m aegle_size.feasibility rank on the sizes records of B0, B1, L1, L2, L3 and L5 at
       9f9eb1b
     - doc/feasibility/ranking.txt
   * - D
     - make search of the embedded default (design/ota.toml, the choices of L5) at f6854de, which
       found the knobs and figures of L5 again, then make sizes from its knob file
     - design/ota.knobs.json, build/sizes.txt
   * - S
     - signoff run signoff/ota.toml -D views=netlist at 4889245, the four whole-OTA testbenches on
       netlist/ota.spice
     - build/signoff/ota/spec/values.csv, the worst figures in signoff/pending
   * - S2
     - python -m aegle_size.benchfull build/attempts/default/bench --form short at 4889245, the same
       rows through the project's own runner, which gave the worst figures of S to the printed digit
     - doc/feasibility/benches_short.txt
   * - BF
     - make bench-full at 4889245
     - doc/feasibility/benches_full.txt, pictures in build/bench_full/
   * - A1S to A4S
     - python -m aegle_size.feasibility scan build design/ota.toml design/ota.knobs.json KNOB VALUE...
       at c521ff4, for the knobs and values in the first line of each attempt's report
     - doc/feasibility/attempt_gm_linearity.txt, attempt_full_scale.txt, attempt_gm_bandwidth.txt,
       attempt_offset.txt
   * - A1 to A4
     - python -m aegle_size.feasibility move build design/ota.toml design/ota.knobs.json KNOB VALUE DIR
       at c521ff4, then python -m aegle_size.benchfull DIR/bench --form short --netlist
       DIR/netlist/ota.spice at 4889245
     - the same reports, each below its scans

9. The whole-OTA testbenches on the schematic
=============================================

9.1 Figures at every corner
---------------------------

The four testbenches of benches/ measure every binding row on netlist/ota.spice at the eleven corners
and at every condition of the specification (README, section 2.7). The table gives each row's worst
figure and where it falls, beside the solver's prediction for the same sizing. The benches' figures
come from run S, the solver's from run D, and the output resistance's from run F5.

.. list-table::
   :header-rows: 1
   :widths: 14 12 34 20 20

   * - Row
     - Limit
     - Testbench, worst corner and condition
     - Solver
     - Met
   * - supply_current
     - <= 400 uA
     - 318.99 uA, ff_cold, IREF 1.15
     - 319.0 uA, ff_cold
     - yes
   * - gm_linearity
     - <= 10 %
     - 42.83 %, ss_hot, IREF 0.85
     - 42.89 %, ss_hot
     - no
   * - full_scale
     - >= 0.6 V
     - 0.2853 V, fs_cold, bottom, IREF 0.85, single-ended, OUT at VCM + 0.6 V
     - 0.2798 V, ff_cold, the same condition
     - no
   * - gm_bandwidth
     - >= 50 MHz
     - 6.413 MHz, ff_hot, bottom, IREF 0.85, INP at VCM
     - 6.367 MHz, ff_hot, the same condition
     - no
   * - offset
     - mean +/- 3 sigma within 20 mV
     - 67.32 mV, ss_hot, bottom (mean 1.16 mV, sigma 22.05 mV of 30 samples)
     - sigma 18.30 mV, ss_hot, bottom
     - no
   * - output_resistance
     - >= 1 MOhm
     - 15.26 MOhm, ff_cold, top, IREF 0.85, OUT at VCM - 0.6 V
     - 15.0 MOhm, ff_cold, the same condition
     - yes
   * - gm_error
     - within 10 %
     - +0.65 % at tt (50.32 uS)
     - +0.90 % (50.45 uS)
     - yes

The benches agree with the solver within 2% on supply, slope error, gm bandwidth, full scale and
output resistance. Full scale meets its row with balanced drive at the top of the span
(0.627 to 1.122 V) and misses with single-ended drive at both ends (0.285 to 0.537 V) and with
balanced drive at the bottom (0.347 to 0.557 V). The nominal offset with OUT at VCM, which the
solver's systematic offset predicts, spans 0.45 to 2.00 mV over the corners, at its largest at
ff_hot, bottom, IREF 1.15 (design review finding 40). The ac bench finds the gm response peaking by
at most 2.16 dB, at ss_hot, top of the span, INP at VCM + 0.6 V (design review finding 44). The 30
samples of run S give a sigma 20% above the solver's at ss_hot, bottom of the span; 200 samples at tt
(run BF) give 18.91 mV against the solver's 17.25 mV.

9.2 The full forms
------------------

`make bench-full` runs the same rows with the transfer at 0.5 mV of Vid, 30 tuning points and 100 AC
points per decade at every corner, and 200 offset samples at tt (run BF). The table gives the rows
whose figure the finer sweep can move.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Row
     - Short form (run S)
     - Full form (run BF)
   * - gm_linearity
     - 42.83 %, ten points, ss_hot, IREF 0.85
     - 39.15 %, thirty points, ss_hot, IREF 0.85
   * - full_scale
     - 0.2853 V
     - 0.2853 V at 0.5 mV steps, the same corner and condition
   * - gm_bandwidth
     - 6.413 MHz
     - 6.416 MHz at 100 points per decade, the same corner and condition
   * - offset
     - 67.32 mV, 30 samples, ss_hot, bottom
     - 59.26 mV, 200 samples at tt, bottom (mean 2.54 mV, sigma 18.91 mV); 15.38 mV of sigma at the top

The slope error moves with the number of points, because the line through the origin is fitted by
least squares, which leans on the points at the top of the span, while the largest departure lies
at the bottom. The row is judged at the ten points of the definition.

9.3 One attempt at each missed row
----------------------------------

Each missed row got one attempt through the solver's constraints, aimed at the cause found for it. A
scan of one knob from the embedded default's knob file (runs A1S to A4S) gave the solver's figures at
every corner. The value that scored best on the row was solved into a sizes record and netlist by
`python -m aegle_size.feasibility move`, and `python -m aegle_size.benchfull --form short` ran every
row on that netlist as signoff runs them (runs A1 to A4). The table gives the row's worst figure
before (run S) and after.

.. list-table::
   :header-rows: 1
   :widths: 13 27 14 14 32

   * - Row
     - Knob moved, solver's figure of the row
     - Before
     - After
     - What else moved
   * - gm_linearity
     - load_r_kohm 86 to 20 kOhm, the resistor that carries the standing current; the solver's slope
       error 42.89 to 11.07 %
     - 42.83 %
     - 10.80 %
     - gm bandwidth 6.41 to 3.37 MHz, offset 67.3 to 68.3 mV, full scale 0.285 to 0.316 V, gm error
       +3.6 %
   * - full_scale
     - ai 2 to 4, which lowers the pair's share of gm; the solver's full scale 0.2798 to 0.3594 V
       (eta and the pair's overdrive moved it by under 0.01 V)
     - 0.2853 V
     - 0.3626 V
     - supply 319.0 to 386.9 uA, slope error 57.0 %, gm bandwidth 2.52 MHz, offset 113.2 mV
   * - gm_bandwidth
     - offset_mv 51 to 60 mV, the loosest offset target of the knob, which shrinks the devices on VB;
       the solver's figure 6.367 to 6.421 MHz (the pair's share of offset moved it no higher)
     - 6.413 MHz
     - 6.471 MHz
     - offset 67.3 to 71.0 mV
   * - offset
     - offset_mv 51 to 20 mV, the target that sets every device's area; the solver's sigma 18.30 to
       10.91 mV
     - 67.32 mV
     - 36.52 mV (sigma 11.76 mV)
     - gm bandwidth 6.41 to 1.82 MHz, output resistance 15.3 to 78.2 MOhm

No attempt meets its row. The resistor of attempt A1 brings the slope error within 0.8 points of its
limit at half the gm bandwidth, so the DVA's load is the larger part of the cause: with a smaller
resistor beside the diodes, the DVA's gain follows gmA R, which grows as the square root of ID, as
the pair's gm does of IT. Full scale rose by 27% at the cost of 68 uA and of every other row, and bandwidth and offset
moved along the trade of section 4 in opposite directions. The embedded default is kept, because each
attempt gives up other rows for the one it aims at and the search's ranking still puts it first; the
repairs of the sizing, with three attempts at gm linearity and full scale, are the next step. The
testbenches of runs A1 to A4 agree with the solver's figure of the moved row within 3% for slope
error, full scale and gm bandwidth.
