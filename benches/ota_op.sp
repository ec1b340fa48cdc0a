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

* ------------------------------------------------------------------------------
* Saturation margins, Vds - Vdsat
* ------------------------------------------------------------------------------
* Vds is taken from the node voltages, source minus drain for a PMOS, because
* the model reports its own vds after swapping drain and source, so a device
* that has turned round would still read a positive vds. vdss is positive for
* both kinds and is taken as a magnitude all the same.

* Attenuator
let margin = v(vdd) - v(xota.va_p) - abs(@n.xota.xatt.xm2p.nsg13_hv_pmos[vdss])
echo "XATT.M2P.margin = $&margin"
let margin = v(xota.va_p) - v(vss) - abs(@n.xota.xatt.xm1pa.nsg13_hv_pmos[vdss])
echo "XATT.M1PA.margin = $&margin"
let margin = v(xota.va_p) - v(vss) - abs(@n.xota.xatt.xm1pb.nsg13_hv_pmos[vdss])
echo "XATT.M1PB.margin = $&margin"
let margin = v(vdd) - v(xota.va_n) - abs(@n.xota.xatt.xm2n.nsg13_hv_pmos[vdss])
echo "XATT.M2N.margin = $&margin"
let margin = v(xota.va_n) - v(vss) - abs(@n.xota.xatt.xm1na.nsg13_hv_pmos[vdss])
echo "XATT.M1NA.margin = $&margin"
let margin = v(xota.va_n) - v(vss) - abs(@n.xota.xatt.xm1nb.nsg13_hv_pmos[vdss])
echo "XATT.M1NB.margin = $&margin"

* Differential voltage amplifier
let margin = v(xota.vb_n) - v(xota.xdva.sa) - abs(@n.xota.xdva.xma1.nsg13_hv_nmos[vdss])
echo "XDVA.MA1.margin = $&margin"
let margin = v(xota.vb_p) - v(xota.xdva.sa) - abs(@n.xota.xdva.xma2.nsg13_hv_nmos[vdss])
echo "XDVA.MA2.margin = $&margin"
let margin = v(xota.xdva.sa) - v(vss) - abs(@n.xota.xdva.xma0.nsg13_hv_nmos[vdss])
echo "XDVA.MA0.margin = $&margin"
let margin = v(vdd) - v(xota.vb_p) - abs(@n.xota.xdva.xma3.nsg13_hv_pmos[vdss])
echo "XDVA.MA3.margin = $&margin"
let margin = v(vdd) - v(xota.vb_n) - abs(@n.xota.xdva.xma4.nsg13_hv_pmos[vdss])
echo "XDVA.MA4.margin = $&margin"
let margin = v(vdd) - v(xota.vb_p) - abs(@n.xota.xdva.xma5.nsg13_hv_pmos[vdss])
echo "XDVA.MA5.margin = $&margin"
let margin = v(vdd) - v(xota.vb_n) - abs(@n.xota.xdva.xma6.nsg13_hv_pmos[vdss])
echo "XDVA.MA6.margin = $&margin"
let margin = v(xota.vb_p) - v(vss) - abs(@n.xota.xdva.xma7.nsg13_hv_nmos[vdss])
echo "XDVA.MA7.margin = $&margin"
let margin = v(xota.vb_n) - v(vss) - abs(@n.xota.xdva.xma8.nsg13_hv_nmos[vdss])
echo "XDVA.MA8.margin = $&margin"

* Transconductance pair
let margin = v(xota.dp) - v(xota.xpair.si) - abs(@n.xota.xpair.xmi1.nsg13_hv_nmos[vdss])
echo "XPAIR.MI1.margin = $&margin"
let margin = v(xota.dn) - v(xota.xpair.si) - abs(@n.xota.xpair.xmi2.nsg13_hv_nmos[vdss])
echo "XPAIR.MI2.margin = $&margin"
let margin = v(xota.xpair.si) - v(vss) - abs(@n.xota.xpair.xmi0.nsg13_hv_nmos[vdss])
echo "XPAIR.MI0.margin = $&margin"

* PMOS Wilson mirror, DP side
let margin = v(vdd) - v(xota.xp1.c) - abs(@n.xota.xp1.xmw1.nsg13_hv_pmos[vdss])
echo "XP1.MW1.margin = $&margin"
let margin = v(vdd) - v(xota.xp1.b) - abs(@n.xota.xp1.xmw2.nsg13_hv_pmos[vdss])
echo "XP1.MW2.margin = $&margin"
let margin = v(xota.xp1.b) - v(out) - abs(@n.xota.xp1.xmw3.nsg13_hv_pmos[vdss])
echo "XP1.MW3.margin = $&margin"
let margin = v(xota.xp1.c) - v(xota.dp) - abs(@n.xota.xp1.xmw4.nsg13_hv_pmos[vdss])
echo "XP1.MW4.margin = $&margin"

* PMOS Wilson mirror, DN side
let margin = v(vdd) - v(xota.xp2.c) - abs(@n.xota.xp2.xmw1.nsg13_hv_pmos[vdss])
echo "XP2.MW1.margin = $&margin"
let margin = v(vdd) - v(xota.xp2.b) - abs(@n.xota.xp2.xmw2.nsg13_hv_pmos[vdss])
echo "XP2.MW2.margin = $&margin"
let margin = v(xota.xp2.b) - v(xota.nin) - abs(@n.xota.xp2.xmw3.nsg13_hv_pmos[vdss])
echo "XP2.MW3.margin = $&margin"
let margin = v(xota.xp2.c) - v(xota.dn) - abs(@n.xota.xp2.xmw4.nsg13_hv_pmos[vdss])
echo "XP2.MW4.margin = $&margin"

* NMOS Wilson mirror
let margin = v(xota.xn.c) - v(vss) - abs(@n.xota.xn.xmw1.nsg13_hv_nmos[vdss])
echo "XN.MW1.margin = $&margin"
let margin = v(xota.xn.b) - v(vss) - abs(@n.xota.xn.xmw2.nsg13_hv_nmos[vdss])
echo "XN.MW2.margin = $&margin"
let margin = v(out) - v(xota.xn.b) - abs(@n.xota.xn.xmw3.nsg13_hv_nmos[vdss])
echo "XN.MW3.margin = $&margin"
let margin = v(xota.nin) - v(xota.xn.c) - abs(@n.xota.xn.xmw4.nsg13_hv_nmos[vdss])
echo "XN.MW4.margin = $&margin"

* Bias
let margin = v(ibias) - v(vss) - abs(@n.xota.xbias.xmb1.nsg13_hv_nmos[vdss])
echo "XBIAS.MB1.margin = $&margin"
let margin = v(xota.pb) - v(vss) - abs(@n.xota.xbias.xmb2.nsg13_hv_nmos[vdss])
echo "XBIAS.MB2.margin = $&margin"
let margin = v(vdd) - v(xota.pb) - abs(@n.xota.xbias.xmb3.nsg13_hv_pmos[vdss])
echo "XBIAS.MB3.margin = $&margin"
let margin = v(iref) - v(vss) - abs(@n.xota.xbias.xmr1.nsg13_hv_nmos[vdss])
echo "XBIAS.MR1.margin = $&margin"

* ------------------------------------------------------------------------------
* DVA load currents
* ------------------------------------------------------------------------------
let load = 1e6 * abs(@n.xota.xdva.xma3.nsg13_hv_pmos[ids])
echo "XDVA.MA3.load_ua = $&load"
let load = 1e6 * abs(@n.xota.xdva.xma4.nsg13_hv_pmos[ids])
echo "XDVA.MA4.load_ua = $&load"
.endc

.end
