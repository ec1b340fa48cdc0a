* ota ac bench: gm bandwidth into 0.5 pF

* The sizing's common mode, IBIAS_TOP, nominal IREF and load
.include $ROOT/build/netlist/ota.param

* Conditions of ota.limits.toml, each at its default
.param ibias_fraction = 1.0
.param iref_fraction  = 1.0
.param single_ended   = 0
.param input_delta_v  = 0
.param out_delta_v    = 0

* Points per decade from 1 kHz to 100 GHz; the full form takes more
.param ac_points = 40

.csparam load_f = {load_c}
.csparam points = {ac_points}

* INN sits at the common mode and INP input_delta_v from it, with the AC
* drive on INP. single_ended names this drive already, so it changes nothing
* here. LHOLD holds OUT at VCM + out_delta_v at DC only: 1e12 H is 6e15 ohm
* at 1 kHz, far above the output resistance, and with 0.5 pF it resonates
* near 0.2 Hz, below the sweep.
VDD    VDD   0 {vdd}
VSS    VSS   0 0
VCM    CM    0 {vcm}
VINP   INP   CM {input_delta_v} AC 1
VHOLD  HOLD  0 {vcm + out_delta_v}
LHOLD  OUT   HOLD 1e12
VSENSE OUT   CAP 0
CLOAD  CAP   VSS {load_c}
IBIAS  VDD   IBIAS {ibias_fraction * ibias_top}
IREF   VDD   IREF  {iref_fraction * iref_nominal}

XOTA VDD VSS INP CM OUT IBIAS IREF ota

.control
set wr_singlescale
set wr_vecnames

* DC short-circuit gm: at 10 Hz a load of 1 F is a short to VSS
alter CLOAD c = 1
ac lin 1 10 10
let gm = real(i(vsense) / (v(inp) - v(cm)))
wrdata ac_gm.txt gm

* The loaded response; ac_post.py takes the band edge against gm
alter CLOAD c = $&load_f
ac dec $&points 1e3 1e11
let iload = mag(i(vsense))
let vid = mag(v(inp) - v(cm))
wrdata ac.txt iload vid
print points > ac_points.txt
.endc

.end
