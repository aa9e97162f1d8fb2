* ==============================================================================
* mirror.spice -- low-voltage cascode PMOS mirror, three legs
* ==============================================================================
.subckt mirror vdd vgp vcp na o1 o2 o3 vss

* mirror legs
* 40 um2 a leg for matching
XP1  p1  vgp vdd vdd sg13_lv_pmos w=10u l=4u ng=1
XP2  p2  vgp vdd vdd sg13_lv_pmos w=10u l=4u ng=1
XP3  p3  vgp vdd vdd sg13_lv_pmos w=10u l=4u ng=1

* cascodes
* wide and short for a low VSG, so the output leg keeps headroom at 0.9 V
XC1  o1  vcp p1  vdd sg13_lv_pmos w=10u l=1u ng=1
XC2  o2  vcp p2  vdd sg13_lv_pmos w=10u l=1u ng=1
XC3  o3  vcp p3  vdd sg13_lv_pmos w=10u l=1u ng=1

* cascode bias
* long diode fed 0.37 uA by a copy of M1 leaves the legs 0.13 V at ss, -40 C, 0.9 V
XPB  vcp vcp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
XNB  vcp na  vss vss sg13_lv_nmos w=1.5u l=4u ng=1

.ends mirror
