* ota transfer bench: Io against the differential input, for full scale

* The sizing's common mode, IBIAS_TOP and nominal IREF
.include $ROOT/build/netlist/ota.param

* Conditions of ota.limits.toml, each at its default
.param ibias_fraction = 1.0
.param iref_fraction  = 1.0
.param single_ended   = 0
.param input_delta_v  = 0
.param out_delta_v    = 0

* The sweep of Vid, +-1.5 V at 2 mV; the full form takes a finer step.
* A single-ended sweep of 1.5 V about a common mode of 1.5 V spans 0 to 3 V.
.param sweep_end_v  = 1.5
.param sweep_step_v = 2m

.csparam sweep_end  = {sweep_end_v}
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
let lo = -sweep_end
dc VID $&lo $&sweep_end $&sweep_step
let vin = v(inp) - v(inn)
let io = i(vout)
wrdata transfer.txt vin io
print sweep_end sweep_step > transfer_sweep.txt
.endc

.end
