* ==============================================================================
* core.spice -- reference core, PTAT pair, mirror and CTAT
* ==============================================================================
.subckt core vdd vgp vcp na nb vref vss g
Xptat   na  nb  ns1 g   vss ptat
Xmirror vdd vgp vcp g   na  nb  vref vss mirror
Xctat   vref ns  vss ctat
.ends core
