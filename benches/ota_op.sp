* ota operating point, saturation margins and DVA load currents

.include ota_op.param

VDD   vdd   0 {vdd}
VSS   vss   0 0
VINP  inp   0 {vinp}
VINN  inn   0 {vinn}
VOUT  out   0 {vcm}
IBIAS vdd   ibias {ibias}
IREF  vdd   iref  {iref}

XOTA vdd vss inp inn out ibias iref ota

.control
set num_threads = 1
op

* Saturation margins, Vds - Vdsat, of every transistor and the DVA load
* currents follow here, written by src/aegle_size/otabench.py from the flat
* view of the netlist. Vds is taken from the node voltages, source minus
* drain for a PMOS, because the model reports its own vds after swapping
* drain and source, so a device that has turned round would still read a
* positive vds. vdss is positive for both kinds and is taken as a magnitude.
.endc

.end
