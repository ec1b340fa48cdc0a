# aegle-size

aegle-size sizes, draws and signs off a tunable operational transconductance amplifier (OTA) for
gm-C channel filters on the IHP SG13G2 process, with 3.3 V thick-oxide devices. The OTA follows
"A CMOS OTA for Voltage-Controlled Analog Signal Processing" (Van Horn and Geiger): an active
attenuator, a differential voltage amplifier, a source-coupled transconductance pair and output
mirrors. An npn13G2 bandgap biases it.

The whole OTA is sized by a solver that predicts every figure from device tables of sg13_hv_nmos,
sg13_hv_pmos and the kit's rppd, swept in ngspice at the process corners and temperatures of the
specification. It chooses the common mode VCM and the attenuator's gain and current, sizes the
attenuator, the DVA with its loads and bias cancel devices, the transconductance pair, the output
mirrors and the bias branches, and writes the netlist of every stage and of the top cell ota. The
feasibility study (doc/feasibility.rst) ran the baseline of the plan and each of its levers through
the solver and chose the architecture of the embedded default: a resistive DVA load, wide-swing
cascode mirrors at the pair's drains and a wide-swing NMOS output. No architecture it ran meets offset
and gm bandwidth together at 3.3 V and 400 uA, and the default sizing misses most of the solver's own
constraints (offset, systematic offset, loaded gm bandwidth, inversion, headroom, full scale and slope
error). Each missed constraint stands open in signoff/pending with its best figure.

The first laid-out cell is the differential active attenuator, ota_attenuator. Its sizes come from
the attenuator equation, derived in sympy from the drain currents of its two devices, and from the
pmos tables at the solver's VCM: src/aegle_size/attenuator.py chooses B so that the tables give the
target attenuation and sets L for the leg current. The layout is generated from the kit's pmosHV,
ntap1 and ptap1 PCells and placed and routed with gdstk. The M1 halves sit in four n-wells in the
order A B B A about the M2 row, M2P and M2N are interdigitated in one VDD n-well, every row ends in
dummy gates, and a ptap1 ring on VSS surrounds the cell. Each row has an ntap1 at both ends, and a
row whose middle lies more than 20 um (LU.a) from them gets an ntap1 along each side as well,
joined to the end taps in Metal1: at the L of 3.5 um that `make sizes` at 8c3cdb4 gives the
attenuator, the M2 row's middle lies 20.29 um from its end taps (floorplan.latchup_reach). The
ring's side bars abut its top and bottom bars, and each ptap1 centres its own contact array, so the
side bars grow a grid step at a time until the contacts across each joint keep Cnt_b: the
attenuator of the chosen architecture (L of 5 um) first gave side bars of 43.16 um, whose contacts
came 0.16 um from the top bar's (signoff's DRC in CI at 88131f5, Cnt.b; floorplan.contact_end_gap).

The attenuator passes signoff's DRC, LVS and extraction, and its testbench runs on the extracted
netlist at the eleven corners of the specification. Its two rows, attenuation and
attenuator_full_scale, are stretch rows, which are printed and gate nothing. The binding rows belong
to the whole OTA, cell ota, whose four testbenches (section 2.7) signoff runs on the schematic at every
corner and condition of the table. Supply current, output resistance and gm error are met there;
gm linearity, full scale, loaded gm bandwidth and offset are missed. INP, INN and OUT stay within
VCM +- 0.6 V, the range of those conditions. As an input nears VDD the attenuator cuts off and the
transfer reverses, so an OTA with OUT tied to INN has a second DC state with OUT at VDD. A source
that holds that node at VDD can leave it there until the supply is cycled, and a DC operating point
of that connection can land in it unless OUT is held at VCM. The whole OTA has no layout yet, so
every row stands open in signoff/pending, with the schematic's worst figure and cause of each missed
row, and the last line of `signoff run` is SIGNOFF OPEN. Nothing is signed off yet.

## 1. Commands

Two commands do all the set-up on a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make` | builds the embedded default design (design/ota.toml): Python environment, device tables, netlist, layout, and `signoff run signoff/ota.toml` |
| `make test` | builds the same, runs pytest, and runs `signoff run signoff/ota.toml` whole, failing when signoff fails |

The steps also run alone as `make setup`, `make tables`, `make mismatch`, `make sizes`,
`make netlist`, `make layout`, `make pytest` and `make signoff`. Three more run outside CI:
`make search` searches the knobs of the design and writes its knob file, which is committed,
`make front` writes build/front.txt and build/front.png (section 2.5), and `make bench-full` runs
the full forms of the whole-OTA testbenches (section 2.7). Everything generated is written
under build/. `make tables` sweeps the devices into build/tables/, one table per device at each
process and temperature of the specification's corners (section 2.1), and writes two reports:
build/tables/accuracy.txt, the tables against ngspice at points off every grid line, and
build/tables/gm_law.txt, which lists sqrt(10) gm(I/10) / gm(I) at two lengths and two inversion
levels over the eleven corners. `make mismatch` holds the offset model against a Monte Carlo of the
kit's mismatch section and writes build/tables/mismatch.txt (section 2.2). Both use every core the
process may run on, one ngspice thread each. `make sizes` runs the solver (section 2) and
`make netlist` writes build/netlist/ota.spice and the attenuator's own files from its sizing. The
layout is drawn to build/gds/ota_attenuator.gds with a picture in build/ota_attenuator.png.

Continuous integration runs `.ci/run`, which installs the system packages, calls `make tables`,
`make mismatch`, `make pytest` and `make signoff`, prints each step's wall time, prints signoff/pending, the
accuracy and mismatch reports, the solver's constraint table (build/sizes.txt) and the figures of
every specification row at each corner (build/signoff/ota/spec/values.csv).

### 1.1 Other designs

`make DESIGN=FILE` builds and signs off the design inputs in FILE instead of the default. Besides
the design inputs of the plan, a design file may name the architecture of three stages; each left
out takes the plan's baseline, and the embedded default names the choice of the feasibility study.

| Input | Baseline | Alternative |
|---|---|---|
| output_stage | "wilson", the improved Wilson NMOS output | "wide_swing", a cascode mirror whose output reaches two saturation voltages |
| dva_load | "diode", diode loads with IREF sinks | "resistive", an rppd pair with a midpoint diode on one IREF sink |
| input_mirror | "wilson", improved Wilson PMOS mirrors | "wide_swing", cascode mirrors one Vsg below VDD | Every
built file follows the content of the design file, so switching DESIGN, or editing the file, rebuilds
what depends on it, and a plain `make` afterwards rebuilds the default again. A design that the
sizing cannot serve stops the build with one line naming the file, the inputs and the reason, and
leaves no netlist in build/.

`signoff run signoff/ota.toml` judges whatever build/ holds, so run it through make, or after a
`make netlist layout` of the design meant. Its rebuilt check compares the committed netlists in
netlist/, which are the default design's, with the built ones. A design of one's own therefore keeps
its committed netlists in a folder of its own, named with VIEWS:

    make DESIGN=mine/ota.toml netlist
    mkdir -p mine/netlist && cp build/netlist/*.spice mine/netlist/
    make DESIGN=mine/ota.toml VIEWS=mine/netlist

The last command passes `-D views=mine/netlist` to signoff.

## 2. Sizing

The solver (src/aegle_size/solver.py) reads the design inputs and the device tables. Its
operating point is a Newton solution of the whole netlist in which every drain current, conductance
and capacitance is read from the tables at the device's own bias, back bias included
(src/aegle_size/circuit.py), each device at its drawn length and finger width through the same
look-up as the tables' own (section 2.1). The same network gives the small-signal figures, the
driving-point impedance of every internal node and the input offset of every device's mismatch,
with the kit's own terms for the threshold, the current factor, W and L (section 2.2).

A sizing follows from its knobs by fixed rules at tt, 27 C (src/aegle_size/sizing.py): IBIAS_TOP
and IREF are 10 uA, every device carries its current at its knob's overdrive and length, the DVA
pair's overdrive is held 20% above its floor at the bottom of the span, the areas of five groups
follow their shares of the offset target at the bottom of the span over three rounds, and the
width of the transconductance pair is then trimmed to the target gm. The table below gives the
knobs with the ranges and steps that the search moves them over.

| Knob | Range | Step |
|---|---|---|
| vcm_v, the common mode, unless the design fixes it | 1.2 to 1.65 V | 0.05 V |
| att_eta, att_leg_ua: the attenuator's gain and leg current at tt, from which B and L follow | 0.2 to 0.55, 15 to 40 uA | 0.01, 2.5 uA |
| id_ua, ic3_ua, it_ua: DVA tail, DVA load current, pair tail | 10 to 80, 5 to 40, 20 to 160 uA | 5 uA |
| k, the load current per unit ID | 0 to 0.45 | whole cancel fingers of 2.5 uA |
| ai, the PMOS mirror ratio | 1 to 4 | 1 |
| load_vov_v, pair_vov_v, mirror_p_vov_v, mirror_n_vov_v | 0.15 to 0.6, 0.2 to 1, 0.1 to 0.5, 0.1 to 0.5 V | 10 mV |
| load_l_um, dva_l_um, pair_l_um, mirror_l_um, bias_l_um | 0.5 (bias 1) to 10 um | 0.5 um |
| finger_um, the widest finger of the signal devices | 2 to 10 um | 0.5 um |
| offset_mv, the offset target at the bottom of the span | 3 to 60 mV | 0.5 mV |
| cascode_v, the wide-swing cascode gates beyond two overdrives | 0 to 0.4 V | 10 mV |
| load_r_kohm, each resistor of the resistive DVA load | 5 to 200 kOhm | 1 kOhm |
| share_dva_pair, share_dva_load, share_pair, share_mirror_p, share_mirror_n | 0.25 to 4 | 0.05 |

`make search` (src/aegle_size/search.py) runs scipy's differential evolution over the knobs with a
fixed seed, a population of five per knob and six generations, then a Nelder-Mead polish of 40
trials from the best point. Four corners (tt, ss_hot, fs_cold and ff_cold, where the supply current
is highest) screen each trial, one worker process per core, and the population is ranked as a whole,
so the result does not depend on the number of workers. It writes the chosen knobs to
design/ota.knobs.json (beside the design file, for any other design) with the run, the seed and the
commit that made them, content digests of the design inputs, the constraint set with the locked
limits, and the table builder's grids, and the worst figure of every constraint at all eleven
corners. `make sizes`, which CI runs, solves from that file without searching. It stops with one
line when the file is missing or garbled, when a digest differs, when a knob is off its range or
step, or when a rebuilt figure is worse than the recorded one.

Trials are ranked by priority. Every constraint at the top of the span, at every corner and
condition, comes first, then those at the bottom of the span, then the supply current, and a trial
over 400 uA ranks below every trial within it. A constraint scores the log of its figure's ratio to
its limit, so a zero on a lower bound scores without limit, and margins in volts score their
shortfall over 0.1 V. The slope error, which the bottom of the span sets, ranks with the bottom. A
tier is compared over its misses sorted largest first. Differential evolution needs one number, so it
minimises a sum that weighs the k-th largest miss of a tier by 0.01^k and keeps the tiers apart by
scale, and the best trial is then taken by the exact order. A loaded gm bandwidth of 0 ranks by its
own -3 dB frequency times its plateau's share of the 3 dB bound, so that a sizing that brings more of
gm to the load ranks better. The ranking changes no limit and drops no constraint.

The constraints are listed below. Each is printed with its worst value, its margin and where it
falls, and in build/sizes.txt with its value at every corner, a missed one marked with an asterisk.

| Constraint | Limit | Where |
|---|---|---|
| gm_target | within 10% of the target gm | tt, top of the span |
| supply_current | at most 400 uA, IBIAS and IREF included | every corner, top, IREF 0.85 and 1.15 |
| offset_sigma | at most 4.5 mV (1 sigma) | every corner, both span ends |
| offset_systematic | at most 1 mV | every corner, both span ends |
| gm_bandwidth | at least 50 MHz, the load's current over Vid within 3 dB of the DC short-circuit gm | every corner, both span ends, IREF 0.85 and 1.15, balanced drive and INP alone at VCM and 0.6 V either side |
| dva_overdrive | DVA pair's Vgs - Vth at least eta 0.6 V / 0.624 | every corner, bottom of the span |
| pair_inversion | inversion coefficient of both pairs at least 10 | every corner, bottom of the span |
| saturation_margin | Vds - Vdsat at least 50 mV, the attenuator's triode devices aside | every corner, both span ends, IREF ends, balanced and single-ended drive at 0.6 V, OUT at VCM and 0.6 V either side |
| load_swing | DVA load's signal current at most half of its DC current | the same cases |
| margin_sum | margins of MA1 and MI2 (and MA2 and MI1) add to at least 0.1 V | the same cases |
| full_scale | composed transfer of all four stages at least 0.6 V | the same cases, swept |
| slope_error | gm at ten log-spaced IBIAS within 10% of a line through the origin | every corner, IREF 0.85, 1 and 1.15 |

The design inputs set the conditions of these constraints as the table below gives. The embedded
default's inputs are the specification's own conditions.

| Input | Default | Sets |
|---|---|---|
| gm_top_us | 50 uS | gm_target, the transconductance pair's tail and width |
| tuning_span | 10 | IBIAS at the bottom of the span (IBIAS_TOP / tuning_span), the ten gm-law points, the current at which the DVA pair is held to its floor |
| linear_range_v | 0.6 V | the full_scale limit, the DVA overdrive floor, the Vid peaks of the margins and the load swing, OUT either side of VCM, INP of the single-ended AC conditions, each stage's error at full scale |
| load_pf | 0.5 pF | the load of the gm bandwidth |
| supply_v | 3.3 V | VDD |
| common_mode_v | chosen | VCM, searched from 1.2 to 1.65 V unless given |

The gm bandwidth is predicted as the specification defines its row (src/aegle_size/loaded.py). At
each condition the network is linearised at the operating point of the composed sweep, OUT joins the
solved nets in AC with the load to VSS, and the load's current over Vid is compared with the DC
short-circuit gm of the same point, from 1 kHz to 100 GHz at 40 points per decade. The figure is the
frequency at which this ratio leaves 3 dB of 1 after first coming within it. Far above the roll-off
the overlap capacitances carry the input straight to the load and the ratio climbs back, so the
search stops once the ratio has fallen to a tenth of its largest value, and a response that has not
come within 3 dB by then gives 0. The OTA's own output capacitance takes its share of the current,
so the plateau of the ratio (the share of gm that reaches the load in the band) and the -3 dB
frequency from that plateau are recorded beside the figure. The judged figure includes the n-well
junctions, and the schematic figure, which ngspice is compared with, leaves them out. The sum of
node time constants along the two signal paths and the short-circuit bandwidth with OUT held are
printed as diagnostics only.

build/sizes.txt also gives the dynamic range of each stage at both span ends, at the corners of
highest and lowest gm there. It is the Vid at which the stage's own departure from its small-signal
line reaches the stage's share of the 5%, least over the conditions of the composed sweep, over the
stage's input-referred offset sigma. The shares are 2.5% for the attenuator, 1% each for the DVA and
the transconductance pair and 0.5% for the mirrors. 0.6 V of full scale and 20 mV of 3-sigma offset
need a ratio of 0.6 V / 6.67 mV = 90 together.

build/sizes.json holds the sizing and every prediction: eta, Av, gm1, AI, gm and the supply current
at each corner and span end, the offset of each stage and of each mismatch term, each node's pole and
time constant, the loaded gm bandwidth with its plateau in every AC condition, the least margin of
every device with its case, the DVA load currents, the full scale, each stage's share of the 5% and
its linear range in every case. A design that cannot be sized at all (no overdrive for the attenuator,
no operating point) stops `make sizes` with one line naming the design file, the input and the
reason, and leaves no sizing in build/.

The netlist build/netlist/ota.spice holds the stage cells below and the top cell ota, with kit
devices only. The committed copy in netlist/ is held to the built one by signoff's rebuilt check.

| Cell | Ports | Devices |
|---|---|---|
| ota_attenuator | VDD VSS INP INN VA_P VA_N | M1 halves and M2 of each leg (sg13_hv_pmos) |
| ota_dva | VDD VSS VA_P VA_N VB_P VB_N IBIAS IREF PB | pair MA1, MA2, tail MA0, loads MA3, MA4, cancel sources MA5, MA6, sinks MA7, MA8 |
| ota_dva_r | the same | pair, tail, diodes MA3, MA4 at k ID, cancel sources, rppd RL1, RL2 to the midpoint VM, midpoint diode MA9, IREF sink MA7 |
| ota_pair | VSS VB_P VB_N DP DN IBIAS | pair MI1, MI2, tail MI0 |
| ota_mirror_p | VDD IN OUT | improved Wilson MW1 to MW4, ratio AI, stacked devices in their own n-wells |
| ota_mirror_pw | VDD IN OUT VCP | wide-swing cascode mirror MW1 to MW4, ratio AI, cascodes in their own n-wells |
| ota_mirror_n | VSS IN OUT | improved Wilson MW1 to MW4, ratio 1 |
| ota_mirror_nw | VSS IN OUT VC | wide-swing cascode mirror MW1 to MW4, ratio 1 |
| ota_cascode_p, ota_cascode_n | VDD VSS IBIAS VCP, VDD VSS PB VC | a copy of IBIAS MC1 through the diode MC2 that sets the cascode gates |
| ota_bias | VDD VSS IBIAS IREF PB | input diodes MB1, MR1 and the cancel reference MB2, MB3 |
| ota | VDD VSS INP INN OUT IBIAS IREF | XATT, XDVA, XPAIR, XP1, XP2, XN, XBIAS, and XCP and XCN with the wide-swing mirrors |

tests/test_ota_ngspice.py compares the solver with ngspice of the schematic as listed below. A case
that misses is listed in signoff/pending under misses:solver and runs as a strict expected failure.

| Figure | ngspice run | Held within |
|---|---|---|
| eta, Av, gm1, AI, gm, supply current | operating point and low-frequency AC, eleven corners, both span ends | 15% |
| pole of every internal node, without the n-wells | AC current injected into the node, tt, both span ends | 15% |
| Vds - Vdsat of every device | benches/ota_op.sp, tt, top of the span, Vid 0 and 0.6 V either way, balanced and single-ended | 50 mV |
| DVA load currents | the same | 15% |
| full scale, OUT at VCM, IREF 0.85 | DC transfer, tt and ss_cold, both span ends, balanced and single-ended | 20% |
| systematic offset | null of the same transfer, balanced | 0.25 mV |
| loaded gm bandwidth, the load's share of gm in the band and the -3 dB frequency from that share, without the n-wells | AC run with OUT held at VCM by an inductor at DC only and the load on OUT, tt, both span ends, IREF 0.85, balanced drive and INP alone at VCM and 0.6 V either side | 15% |
| offset sigma | one operating point of 25 copies of the OTA per seed, each closed on its own null, 200 samples of mos_tt_mismatch from seed 1, tt, both span ends | 10% |

### 2.1 Device tables

Each table sweeps one device at a 10 um reference finger over 16 lengths from 0.45 to 20 um, Vgs
and Vds from 0 to 3.3 V in 50 mV and 75 mV steps and 13 back-bias points to 2.5 V, and records the
drain current, gm, gds, gmb, the threshold, Vdsat and the model's whole capacitance matrix per um of
width. A second sweep takes nine narrower fingers from 0.5 to 8 um at every length, on a coarse
grid of Vds (0.075, 0.3, 0.9, 1.8 and 3.3 V) and Vsb (0, 0.8 and 2 V). Narrow fingers depart far
from the reference, and not monotonically in width or length: in the nmos tt, 27 C table of
`make tables` at 8c3cdb4 (Vgs 0.75 V, Vds 1.65 V), a 1 um finger carries 1.54 times the reference
current per um at L = 1 um and 0.99 times at L = 3 um. Every device is read at its drawn finger width. A finger outside 0.5 to 10 um
stops the look-up with an error naming the table and the width, so the solver keeps its fingers in
that range.

The look-up reads each quantity in the form that varies most nearly linearly between grid points.
The table below gives the interpolation along each axis.

| Axis | Interpolation |
|---|---|
| 1/L | ln(Id) by a monotone cubic through four table lengths, the other quantities linearly |
| Vsb | ln(Id) by a monotone cubic through the tabulated -gmb/Id, ln(gds) by a cubic through four points |
| Vgs | ln(Id) by a monotone cubic through the tabulated gm/Id, gm its slope |
| Vds | Id by a monotone cubic through the tabulated gds, ln(gds) by a cubic through four points |
| finger width | the departure from the reference linearly in ln(width), along Vsb by a cubic through its gmb |

gds is read as itself rather than as the slope of the current, because the model's ids leaves out
the avalanche current that its gds carries. In the nmos tt, 27 C table of `make tables` at 8c3cdb4
(L = 5 um), the chord of ids from Vds 3.225 to 3.3 V is 0.27 of the mean of the two gds at Vgs
0.6 V and 0.21 at 1.2 V. For a Newton step the network reads the slope of the interpolated current instead,
so its Jacobian is the derivative of its own currents. A bias past the grid's edge (a drain reversed in a
sweep) carries the current on by its edge slopes.

build/tables/accuracy.txt holds the tables against ngspice at 48 points per device, drawn with a
fixed seed off every grid line of L, finger width, Vgs, Vds and Vsb over the eleven corners, with
gm/Id from 3 to 19 /V, one point in four in triode. The limits are 5% for Id and gm and 10% for gds
and Cgg, and tests/test_accuracy.py holds every figure to them. A figure past its limit stands as a
strict expected failure and a misses:tables:accuracy row in signoff/pending.

The tables hold the junction capacitances of one finger. A device of several fingers shares its
inner diffusions, so the network scales its cjd and cjs by the ratio of the kit's diffusion areas
and perimeters for the drawn finger count to those of as many single fingers
(tables.junction_scale). The bottom, isolation-edge and gate-edge parts are weighed as the kit's
model card weighs them at 1.65 V of reverse bias. For 10 um fingers (tables.junction_scale at
15104a9) the factor on the drain is 0.53 (nmos) and 0.52 (pmos) for any even count, and the factor
on the source is 1 for two fingers, whose sources lie at both outer ends, 0.69 and 0.68 for six and
0.55 for 38. tests/test_tables.py holds the scaled figures within 15% of ngspice for four devices.

### 2.2 Offset model

The mismatch terms are read from the kit's model files when the solver runs
(src/aegle_size/mismatch.py): sg13g2_moshv_mismatch.lib for the values and
sg13g2_moshv_mod_mismatch.lib for the form in which every instance draws them. The table below gives
the terms as read.

| Term | sg13_hv_nmos | sg13_hv_pmos | Scaling |
|---|---|---|---|
| threshold | 7 mV um | 4.5 mV um | 1 / sqrt(W L) |
| current factor | 0.5% um | 0.4% um | 1 / sqrt(W L) |
| W | 3 nm | 3 nm | absolute, on the total width |
| L | 3 nm | 3 nm | absolute |

The relative sigma of a device's current at fixed terminal voltages is the root sum of squares of
gm/Id times the threshold term, the current-factor term, sigma W / W times (1 + dln(Id)/dln(finger)),
and dln(Id)/dL times sigma L, with both sensitivities read from the tables. Each operating point is
first moved to the input that nulls Io. The solver then pushes each term's current across each
device's channel, refers the output change to the input through the network, and adds the terms and
devices in quadrature.

build/tables/mismatch.txt holds the model against a 1000-pair Monte Carlo of the kit's
mos_tt_mismatch section (fixed seeds, diode-connected pairs, tt, 27 C) at three sizes, W/L of 1/0.5,
1/4 and 20/5 um, and gm/Id of 5 and 12 /V for each device type. tests/test_mismatch.py holds each
configuration within 8% (3.6 standard errors of a sigma from 1000 pairs) and shows that the check
can tell the terms apart: with the kit's threshold term set to 0 at W/L 1/4 um and gm/Id 5 /V, its
Monte Carlo gives 1.154 mV (nmos) and 0.960 mV (pmos), against 1.132 and 0.993 mV from the
remaining terms (`pytest -s -k tells_the_models_apart tests/test_mismatch.py` at 005e038).

### 2.3 How the predicted figures moved

The finger tables, the cubic look-up and the kit's mismatch terms moved the solver's figures for an
unchanged sizing. The table below gives the sizing of commit c2bfa08 (`make sizes` there) at tt,
27 C, as that commit's solver predicted it, as the solver of commit 8c3cdb4 predicts it from the
tables that `make tables` builds there, and as ngspice gives it for the netlist of c2bfa08
(otabench.small_signal, operating point and low-frequency AC). The offset has no ngspice figure of
its own yet; the last column gives the 200-sample Monte Carlo of that netlist from the design
review (finding 33).

| Figure, tt, 27 C | c2bfa08 | 8c3cdb4 | ngspice |
|---|---|---|---|
| eta | 0.3568 | 0.3530 | 0.3530 |
| Av, top of the span | 0.665 | 0.6266 | 0.6275 |
| gm, top of the span (uS) | 50.17 | 47.20 | 47.26 |
| gm, bottom of the span (uS) | 4.076 | 3.899 | 3.913 |
| supply current, top (uA) | 344.8 | 346.6 | 346.7 |
| offset sigma, top (mV) | 18.18 | 22.24 | 22.1 |
| offset sigma, bottom (mV) | 38.70 | 41.10 | 40.0 |

Over the eleven corners the same sizing moves from 40.87 to 42.66 mV of worst offset (ss_cold,
bottom of the span), from 4.081 to 2.661 mV of systematic offset and from 26.26 to 24.06% of slope
error, and its time-constant sum and supply current move by less than 1%.

The search then chooses another default sizing (`make sizes` of 8c3cdb4): VCM 1.65 V, an offset
target of 13.5 mV, a DVA tail of 30 uA and a transconductance pair tail of 65 uA. It meets gm,
supply current (346.1 uA at ff_cold), systematic offset, the DVA overdrive floor, the load swing and
the margin sum, and misses offset (15.48 mV at ss_cold, bottom of the span), the time-constant sum,
pair inversion, saturation margin, full scale and slope error, each listed in signoff/pending. Its
offset target sets areas that put the time-constant sum at 893 ns, and several devices at L = 20 um,
beyond the kit's stated model range of 10 um.

### 2.4 Loaded bandwidth and dynamic range of the default sizing

With the loaded gm bandwidth judged in place of the time-constant sum, the search returns the same
default sizing (`make sizes` at c58dd63, build/sizes.txt): VCM
1.65 V, an offset target of 13.5 mV, a DVA tail of 30 uA and a transconductance pair tail of 65 uA.
It never comes within 3 dB of gm. The output mirrors' drains, 380 and 240 um wide, take nearly half
of Io from the 0.5 pF load, so the load receives 0.52 to 0.54 of gm in the band at tt, and the
response falls 3 dB below that share at 0.78 to 1.1 MHz. Its offset sigma is 8.77 mV at tt, top of the span, and
14.87 mV at the bottom, where the DVA's IREF sinks MA7 and MA8 give 8.1 mV. The table below gives
the dynamic range of each stage at the corners of highest and lowest gm, against the 90 that full
scale and offset need together.

| Stage | Top, ff_cold | Top, ss_hot | Bottom, ff_cold | Bottom, ss_hot |
|---|---|---|---|---|
| attenuator | 171 | 152 | 171 | 152 |
| DVA | 49.2 | 46.7 | 23.7 | 34.8 |
| transconductance pair | 59.8 | 21.4 | 147 | 146 |
| mirrors | 329 or more | 246 or more | 102 or more | 106 or more |

The pair's linear range is least with OUT at VCM + 0.6 V, where its drain margin is gone, and the
DVA's with INP alone driven, where the attenuator's even-order error moves VA. The sizes behind these
figures are those of the netlist in netlist/, so tests/test_ota_ngspice.py measures the same
circuit.

### 2.5 The searched default sizing and the front

Differential evolution chose another default sizing (design/ota.knobs.json, from `make search` at
e379cdd, 797 trials, which the same command reproduced exactly at 88dd1bf; build/sizes.txt and
build/sizes.json of `make sizes` from it at 33978c7): VCM 1.5 V, a DVA tail of 60 uA with
k = 0.125, a transconductance pair tail of 80 uA, AI = 1 and an offset target of 53.5 mV. Against
the sizing of section 2.4 it trades offset for the other rows. The table below gives the worst
figure of each missed constraint over the eleven corners for both.

| Constraint | Section 2.4 | Searched |
|---|---|---|
| offset_sigma | 15.49 mV | 31.61 mV |
| gm_bandwidth | 0 MHz | 0 MHz (2.57 to 2.96 MHz at tt_cold, ss_cold and fs_cold) |
| pair_inversion | 4.053 | 3.881 |
| saturation_margin | -0.357 V | -0.052 V |
| full_scale | 0 V | 0.336 V |
| slope_error | 27.05% | 14.44% |

Its supply current is 338.6 uA at ff_cold. At tt the load takes 0.70 to 0.97 of gm in the band and
the response falls 3 dB below that share at 5.1 to 27.9 MHz. The loaded gm bandwidth reads 0 in the
conditions where the share stays below 0.708, mostly at the bottom of the span, and 20.4 to 23.7 MHz
at the top of the span at tt. Without the n-wells it reads 21.4 to 24.0 MHz there against 23.7 to
24.4 MHz from ngspice (tests/test_ota_ngspice.py at 9943c04). The DVA now sets
the offset and, at 10 to 22, the least dynamic range of any stage, against the 90 needed.

`make front` (at 2edcad4, build/front.txt and build/front.png) searches, for 10, 20, 30, 45 and
60 mV of 3-sigma offset (mean plus 3 sigma, worst over the screening corners) at each end of the
span, the best loaded gm bandwidth there at the supply limit, each point with 198 trials that start
from the design's own knobs, for 50 and 100 uS. The figure is the worst over the four screening
corners and the eight AC conditions of that end, and a bandwidth of 0 is drawn by its ranked
figure. The table below gives the ranked figure in MHz, with a dash where no trial met the offset.

| Offset target | 50 uS, bottom | 50 uS, top | 100 uS, bottom | 100 uS, top |
|---|---|---|---|---|
| 10 mV | - | - | - | - |
| 20 mV | - | 0.896 | - | 0.165 |
| 30 mV | 0.153 | 1.42 | 0.0873 | 0.761 |
| 45 mV | 0.284 (within 3 dB) | 1.91 | 0.765 (within 3 dB) | 5.95 |
| 60 mV | 0.267 | 9.08 | 0.565 | 6.61 (within 3 dB) |

Every point lies far below the 50 MHz of the specification, and no trial reached 10 mV at either
end. With 198 trials in 22 knobs each point is a lower bound on what the architecture reaches, not
its front, and the points do not rise monotonically with the target.

### 2.6 The chosen architecture

The feasibility study (doc/feasibility.rst) confirmed the plan's two estimates with the solver and
ran every lever of the plan as a full search. The embedded default now takes the architecture of
its lever 5, which ranks first in the solver's exact order: the resistive DVA load, the wide-swing
PMOS mirrors and the wide-swing NMOS output, at VCM 1.5 V, an attenuator gain of 0.40, IT 35 uA and
AI 2 (design/ota.knobs.json of `make search` at f6854de, which found the knobs and figures of the
study's lever 5 again, and which the same command reproduced exactly at e382991 after the limits'
text changed). At its worst corner it reaches 18.3 mV of offset sigma, 6.37 MHz of loaded gm
bandwidth, a slope error of 42.9%, 0.28 V of full scale and 1.89 mV of systematic offset at 319 uA
(build/sizes.txt of `make sizes` from that knob file). `python -m aegle_size.feasibility` writes the study's own figures: the
attenuator alone against ngspice, the output resistance from the network, the VB pole with the pair
grown to a share of offset, the attenuator grid of both polarities, one-knob scans and the ranking
of sizes records. One fresh review of the change found five faults (doc/design_review.rst, findings
40 to 44), which stand open in signoff/pending in the rows of the constraints that they move.

### 2.7 Whole-OTA testbenches

Four ngspice decks in benches/ measure the binding rows on cell ota, as architecture section 1.6
defines them. Each includes build/netlist/ota.param, which `make netlist` writes from the sizing
(VCM, IBIAS_TOP, the nominal IREF, the target gm and the load), and takes the conditions of
ota.limits.toml as parameters with their defaults: ibias_fraction 1.0, iref_fraction 1.0,
single_ended 0, input_delta_v 0 V and out_delta_v 0 V. The deck writes what it measured to files,
and benches/post.py (src/aegle_size/benchpost.py) prints the figures from them; a file that is
missing or garbled, a search that has not settled or a sweep cut short prints nothing and fails the
run.

| Bench | Figures | Drive and measurement |
|---|---|---|
| dc | supply_current_ua, offset_mv, gm_error_pct, rout_mohm | OUT held at VCM + out_delta_v; the null by a Newton search of at most 30 DC steps, settled once a step falls under 0.1 uV; gm and Rout from AC at 1 Hz about the null |
| tuning | slope_error_pct | short-circuit gm at 1 Hz with Vid at zero, at ten IBIAS points log-spaced over 10:1; a line through the origin by least squares |
| transfer | full_scale_v | Vid swept at 2 mV, balanced or INP alone, with INP up to 1.5 V either side of VCM (Vid to +-3 V balanced, +-1.5 V single-ended); the 5% point searched outward from the null and interpolated |
| ac | gm_bandwidth_mhz, gm_peaking_db | INN at VCM, INP at VCM + input_delta_v with the AC drive; 0.5 pF on OUT, held by 1e12 H at DC only; the band edge of loaded.band_edge against the short-circuit gm at 10 Hz |

A single-ended transfer can fold back through zero far out, with INP near a rail. The null is then
the crossing nearest zero input, and the 5% point always lies before the next crossing, so the figure
is unchanged; the bench prints the count as zero_crossings. signoff runs the offset row as 30 fixed
seeds at each of the eleven corners and both ends of the span, 1233 runs in all with the other rows.
The whole `signoff run` at 4889245 took 3 min 32 s on eight cores, of which the testbenches took
162 s and the two faults 48 s.

Each kind of figure meets a second calculation in tests/test_benches.py. The table gives them.

| Figure | Second calculation | Agreement asked |
|---|---|---|
| gm of the dc bench | the ac bench's short-circuit gm at 10 Hz, top and bottom of the span | 1% |
| Rout | the two cascodes on OUT from the operating point's gm, gmb and gds of XP1 and XN, MW3 over MW2 | 15% |
| offset of one sample | the transfer bench's null on the same seed, top and bottom of the span | 0.01 mV |
| supply current | the drain currents of every PMOS on VDD plus IBIAS and IREF; the solver's figure at tt | 0.01%; 5% |
| slope error | the dc bench's gm at both ends of the span | 1% on gm |
| full scale | the solver's own ngspice transfer (otabench.transfer) | two of its 2 mV steps |

The fault triode_width_doubled doubles the finger width of the attenuator's M2 where ota.py writes
the netlist and the sizes that the layout draws. eta falls from 0.40 to about 0.27, and signoff's
gm_error row fails with -33.4% at tt (`signoff run` at 4889245).

`make bench-full` runs every binding row through the project's own runner (benchrun.py) with finer
sweeps (0.5 mV of Vid, 30 tuning points, 100 AC points per decade) at all eleven corners and 200
offset samples at tt, 973 runs in 202 s on eight cores at 4889245. It writes build/bench_full/summary.txt and
four pictures: gm against IBIAS, the transfer with its 5% band, gm against frequency and the offset
histogram. doc/feasibility.rst, section 9, gives the figures of both forms.

## 3. Tools

The project needs the following tools on the machine, with the ihp-sg13g2 kit under $PDK_ROOT
(default /opt/pdk).

| Tool | Used for |
|---|---|
| Python 3.11 | numpy, sympy, gdstk and pytest, installed into build/venv by `make setup` |
| ngspice | testbenches and the project's own simulations |
| KLayout | PCell generation (`klayout -zz`) and the layout picture |
| Magic, netgen | extraction and matching, called by signoff |
| signoff | the project's sign-off |

`signoff` is the project's sign-off. Only the last line SIGNOFF PASS of `signoff run` is signed
off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of open
items, and is not signed off. The locked limits signoff/ota.limits.toml and
signoff/bandgap.limits.toml are copies of the specification's files, made with

    cp ../shared/lock/signoff/ota.limits.toml ../shared/lock/signoff/bandgap.limits.toml signoff/

and `signoff lock` compares them with the originals. Faults named by the specification are
planted by signoff's faults check, each from a patch in tests/faults/ applied to a copy of the
project. The first, b_inverted, inverts B in the attenuator equation's ratio_b, and the equation's
tests must then fail on eta against ngspice. The second, triode_width_doubled, doubles M2's width
in the netlist and the attenuator's sizes, and signoff's gm_error row must then fail (section 2.7).
Every package that the project names is served
as named.

## 4. Layout of the repository

| Path | Contents |
|---|---|
| design/ | design inputs and the knob file that make search writes for them |
| src/aegle_size/ | design reader, device tables and their accuracy check, the kit's mismatch terms and their Monte Carlo check, attenuator equation, the table-based network (circuit.py), the predicted figures of a sizing (predict.py, loaded.py), the sizing rules (sizing.py), the constraints and their ranking (constraints.py), the search and the front (search.py), the knob file (knobfile.py), the constraint table (report.py), the solver command (solver.py), the kit's rppd (resistor.py), the feasibility study's figures (feasibility.py), netlist, floorplan and layout, the whole-OTA testbenches' figures (benchpost.py) and the project's own runs of them (benchrun.py, benchfull.py), figure extraction, ngspice runs and measurements |
| netlist/ | generated netlists, committed with their generator named |
| benches/ | ngspice testbenches (attenuator, dc, tuning, transfer, ac, and the solver's operating point) and their post-processing |
| layout/ | PCell generation and picture scripts for `klayout -zz` |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest tests, with the design inputs they use in tests/cases/ and fault patches in tests/faults/ |
| doc/ | design review table, feasibility study (feasibility.rst) with its design files, knob files and reports in doc/feasibility/ |
