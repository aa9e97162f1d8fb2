* ==============================================================================
* core.spice -- reference core, PTAT pair, mirror and CTAT
* ==============================================================================
.subckt core vdd vgp vcp na nb vref vss
Xptat   na  nb  ns1 vss ptat
Xmirror vdd vgp vcp na na nb vref vss mirror
Xctat   vref ns  vss ctat
.ends core
