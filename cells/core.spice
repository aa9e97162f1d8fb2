* ==============================================================================
* core.spice -- reference core, PTAT pair, mirror, RS string and CTAT
* ==============================================================================
.subckt core vdd vgp vcp na nb vref vss g coarse_n0 coarse_n1 coarse_n2 coarse_n3 coarse_n4 coarse_n5 coarse_n6 coarse_n7 fine_n0 fine_n1 fine_n2 fine_n3 fine_n4 fine_n5 fine_n6 fine_n7
Xptat   na  nb  ns1 g   vss ptat
Xmirror vdd vgp vcp g   na  nb  vtop vss mirror
Xtrim   vtop vref rsb t32 coarse_n0 coarse_n1 coarse_n2 coarse_n3 coarse_n4 coarse_n5 coarse_n6 coarse_n7 fine_n0 fine_n1 fine_n2 fine_n3 fine_n4 fine_n5 fine_n6 fine_n7 vss trim
Xctat   rsb ns  vss ctat
.ends core
