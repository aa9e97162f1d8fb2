* ==============================================================================
* core.spice -- reference core, PTAT pair, mirror and CTAT
* ==============================================================================
.subckt core vdd vgp vcp na nb vref vss
Xptat   na  nb  vss ptat
Xmirror vdd vgp vcp na na nb vref vss mirror
Xctat   vref vss ctat
.ends core
