* ==============================================================================
* mirror.spice -- low-voltage cascode PMOS mirror, three legs
* ==============================================================================
.subckt mirror vdd vgp vcp g o1 o2 o3 vss

* mirror legs, 3:3:2 units of 5u/4u
* o1 and o2 carry 1.5 I, the unit current plus its level-shift current, and o3
* carries I. Each unit takes its own mismatch draw, and the eight units are
* drawn interdigitated.
XP1a p1  vgp vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP1b p1  vgp vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP1c p1  vgp vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP2a p2  vgp vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP2b p2  vgp vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP2c p2  vgp vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP3a p3  vgp vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP3b p3  vgp vdd vdd sg13_lv_pmos w=5u l=4u ng=1

* cascodes, one beside each unit
* wide and short for a low VSG, so the output leg keeps headroom at 0.9 V
XC1a o1  vcp p1  vdd sg13_lv_pmos w=5u l=1u ng=1
XC1b o1  vcp p1  vdd sg13_lv_pmos w=5u l=1u ng=1
XC1c o1  vcp p1  vdd sg13_lv_pmos w=5u l=1u ng=1
XC2a o2  vcp p2  vdd sg13_lv_pmos w=5u l=1u ng=1
XC2b o2  vcp p2  vdd sg13_lv_pmos w=5u l=1u ng=1
XC2c o2  vcp p2  vdd sg13_lv_pmos w=5u l=1u ng=1
XC3a o3  vcp p3  vdd sg13_lv_pmos w=5u l=1u ng=1
XC3b o3  vcp p3  vdd sg13_lv_pmos w=5u l=1u ng=1

* cascode bias
* long diode fed a quarter of I by one finger of M1
XPB  vcp vcp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
XNB  vcp g   vss vss sg13_lv_nmos w=4u l=4u ng=1

.ends mirror
