* ota tuning bench: gm at ten log-spaced IBIAS points over the span

* The sizing's common mode, IBIAS_TOP and nominal IREF
.include $ROOT/build/netlist/ota.param

* Conditions of ota.limits.toml, each at its default
.param ibias_fraction = 1.0
.param iref_fraction  = 1.0
.param single_ended   = 0
.param input_delta_v  = 0
.param out_delta_v    = 0

* Points of the span; the full form takes more
.param tuning_points = 10

.csparam top_a  = {ibias_fraction * ibias_top}
.csparam points = {tuning_points}

VDD   VDD   0 {vdd}
VSS   VSS   0 0
VCM   CM    0 {vcm}
VDEL  HELD  CM {input_delta_v}
VID   VID   0 0 AC 1
EINP  INP   HELD VID 0 {0.5 + 0.5 * single_ended}
EINN  INN   CM   VID 0 {-0.5 + 0.5 * single_ended}
VOUT  OUT   0 {vcm + out_delta_v}
IBIAS VDD   IBIAS {ibias_fraction * ibias_top}
IREF  VDD   IREF  {iref_fraction * iref_nominal}

XOTA VDD VSS INP INN OUT IBIAS IREF ota

.control
set wr_singlescale
set wr_vecnames
set appendwrite

* IBIAS from a tenth of the top to the top, log-spaced; the short-circuit
* gm at 1 Hz at each. tuning_post.py fits the line through the origin.
set k = 0
repeat $&points
  let ib = top_a * exp(ln(10) * ($k / (points - 1) - 1))
  set ib = "$&ib"
  alter IBIAS dc = $ib
  ac lin 1 1 1
  let ibias = $ib
  let gm = real(i(vout))
  wrdata tuning.txt ibias gm
  let next = $k + 1
  set k = "$&next"
end
print points > tuning_points.txt
.endc

.end
