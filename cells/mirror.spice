* ==============================================================================
* mirror.spice -- low-voltage cascode PMOS mirror, three legs
* ==============================================================================
.subckt mirror vdd vgp vcp na o1 o2 o3 vss

* mirror legs
* 40 um2 a leg for matching, drawn as two halves in the order 1 2 3 3 2 1
XP1a p1  vgp vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP1b p1  vgp vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP2a p2  vgp vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP2b p2  vgp vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP3a p3  vgp vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP3b p3  vgp vdd vdd sg13_lv_pmos w=5u l=4u ng=1

* cascodes, halved beside their legs
* wide and short for a low VSG, so the output leg keeps headroom at 0.9 V
XC1a o1  vcp p1  vdd sg13_lv_pmos w=5u l=1u ng=1
XC1b o1  vcp p1  vdd sg13_lv_pmos w=5u l=1u ng=1
XC2a o2  vcp p2  vdd sg13_lv_pmos w=5u l=1u ng=1
XC2b o2  vcp p2  vdd sg13_lv_pmos w=5u l=1u ng=1
XC3a o3  vcp p3  vdd sg13_lv_pmos w=5u l=1u ng=1
XC3b o3  vcp p3  vdd sg13_lv_pmos w=5u l=1u ng=1

* cascode bias
* long diode fed 0.37 uA by a copy of M1 leaves the legs 0.13 V at ss, -40 C, 0.9 V
XPB  vcp vcp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
XNB  vcp na  vss vss sg13_lv_nmos w=1.5u l=4u ng=1

.ends mirror
