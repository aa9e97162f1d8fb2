* ==============================================================================
* area_blocks.spice -- made-up blocks for the area script
* ==============================================================================
* Known sums: leaf 6 um2 MOS, 12 um2 resistor, 100 um2 capacitor with an
* outline of 11.2 um by 11.2 um. pair holds two leaves, one more MOS of
* 2 x 4 um2 and a wire load.
.subckt leaf a b vss
XM1  a  b  vss vss sg13_lv_nmos w=2u l=1u ng=2
XM2  b  b  vss vss sg13_lv_pmos w=4u
+ l=1u ng=1
XR1  a  b  vss rppd w=0.4u l=30u   ; one straight unit
XC1  a  vss    cap_cmim w=10u l=10u
.ends leaf

.subckt pair a b vss
Xleft  a  b  vss leaf
Xright b  a  vss leaf
XM3    a  a  vss vss sg13_lv_nmos w=1u l=4u m=2
XW1    a  vss    cparasitic c=5f
.ends pair
