* ota transfer bench: Io against the differential input, for full scale

* The sizing's common mode, IBIAS_TOP and nominal IREF
.include $ROOT/build/netlist/ota.param

* Conditions of ota.limits.toml, each at its default
.param ibias_fraction = 1.0
.param iref_fraction  = 1.0
.param single_ended   = 0
.param input_delta_v  = 0
.param out_delta_v    = 0

* The sweep of Vid at 2 mV, the full form at a finer step. It moves INP as
* far as input_swing_v from the common mode, so Vid spans +-3 V balanced and
* +-1.5 V single-ended; about 1.5 V INP then runs from 0 to 3 V.
.param input_swing_v = 1.5
.param sweep_step_v  = 2m

.csparam sweep_end  = {input_swing_v / (0.5 + 0.5 * single_ended)}
.csparam sweep_step = {sweep_step_v}

VDD   VDD   0 {vdd}
VSS   VSS   0 0
VCM   CM    0 {vcm}
VDEL  HELD  CM {input_delta_v}
VID   VID   0 0
EINP  INP   HELD VID 0 {0.5 + 0.5 * single_ended}
EINN  INN   CM   VID 0 {-0.5 + 0.5 * single_ended}
VOUT  OUT   0 {vcm + out_delta_v}
IBIAS VDD   IBIAS {ibias_fraction * ibias_top}
IREF  VDD   IREF  {iref_fraction * iref_nominal}

XOTA VDD VSS INP INN OUT IBIAS IREF ota

.control
set wr_singlescale
set wr_vecnames

* Each half starts at Vid = 0 and steps outward, so that no cold start lands
* with an input near a rail
dc VID 0 $&sweep_end $&sweep_step
let vin = v(inp) - v(inn)
let io = i(vout)
wrdata transfer_up.txt vin io
let lo = -sweep_end
let down = -sweep_step
dc VID 0 $&lo $&down
let vin = v(inp) - v(inn)
let io = i(vout)
wrdata transfer_down.txt vin io
print sweep_end sweep_step > transfer_sweep.txt
.endc

.end
