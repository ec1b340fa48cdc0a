* ota dc bench: supply current, input offset, gm error and output resistance

* The sizing's common mode, IBIAS_TOP, nominal IREF and target gm
.include $ROOT/build/netlist/ota.param

* Conditions of ota.limits.toml, each at its default
.param ibias_fraction = 1.0
.param iref_fraction  = 1.0
.param single_ended   = 0
.param input_delta_v  = 0
.param out_delta_v    = 0

.csparam gm_target_s = {gm_target}
.csparam delta_v     = {input_delta_v}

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
set appendwrite

* Newton search for the null of Io = i(vout) over VID, at most 30 steps. Each
* step solves three DC points 0.1 mV apart, Io at the centre and the slope
* from the two outer ones; the sweep's end lies half a step past the third
* point, so that rounding can neither drop it nor add a fourth. A step is
* held to 0.1 V. dc_post.py reads every
* step from dc_newton.txt and accepts the null only once a step falls under
* 1 uV.
set vid = 0
repeat 30
  let lo = $vid - 1e-4
  let hi = $vid + 1.5e-4
  dc VID $&lo $&hi 1e-4
  let io = i(vout)
  let slope = (io[2] - io[0]) / 2e-4
  let step = io[1] / slope
  if abs(step) > 0.1
    let step = 0.1 * step / abs(step)
  end
  wrdata dc_newton.txt io slope step
  let next = $vid - step
  set vid = "$&next"
  if abs(step) < 1e-7
    break
  end
end

* Supply current and the null, at the last Newton point
alter VID dc = $vid
op
let supply = -i(vdd)
let vin = v(inp) - v(inn)
let io = i(vout)
wrdata dc_null.txt supply vin io

* Short-circuit gm from INP and INN, then the output conductance from OUT,
* at 1 Hz about the null
alter VID ac = 1
ac lin 1 1 1
let gm = real(i(vout))
set gm = "$&gm"
alter VID ac = 0
alter VOUT ac = 1
ac lin 1 1 1
let gout = real(i(vout))
let gm = $gm
let target = gm_target_s
wrdata dc_small.txt gm gout target
.endc

.end
