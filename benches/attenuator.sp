* ota_attenuator transfer at the common mode of the sizing

.include $ROOT/build/netlist/ota_attenuator.param

VDD  vdd 0 {vdd}
VSS  vss 0 0
VCM  cm  0 {vcm}
VDP  inp cm 0
EDN  inn cm inp cm -1

XDUT vdd vss inp inn va_p va_n ota_attenuator

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
dc VDP -1.2 1.2 0.0005
let vid  = v(inp) - v(inn)
let vout = v(va_p) - v(va_n)
wrdata attenuator_transfer.txt vid vout
.endc

.end
