* ==============================================================================
* ptat.spice -- weak-inversion PTAT pair and R1
* ==============================================================================
.subckt ptat na nb ns1 vss

* M1, one unit
* 4u/4u keeps VGS near 0.25 V, so M2 stays saturated with 95 mV on R1 at 85 C
XM1  na  na  vss vss sg13_lv_nmos w=4u l=4u ng=1

* M2, eight units drawn as separate instances for their own mismatch
XM2a nb  nb  ns1 vss sg13_lv_nmos w=4u l=4u ng=1
XM2b nb  nb  ns1 vss sg13_lv_nmos w=4u l=4u ng=1
XM2c nb  nb  ns1 vss sg13_lv_nmos w=4u l=4u ng=1
XM2d nb  nb  ns1 vss sg13_lv_nmos w=4u l=4u ng=1
XM2e nb  nb  ns1 vss sg13_lv_nmos w=4u l=4u ng=1
XM2f nb  nb  ns1 vss sg13_lv_nmos w=4u l=4u ng=1
XM2g nb  nb  ns1 vss sg13_lv_nmos w=4u l=4u ng=1
XM2h nb  nb  ns1 vss sg13_lv_nmos w=4u l=4u ng=1

* R1, twelve units of 6.5 kOhm, about 1 uA at 27 C
XR1_1   ns1   r1_2  vss rppd w=1.2u l=30u
XR1_2   r1_2  r1_3  vss rppd w=1.2u l=30u
XR1_3   r1_3  r1_4  vss rppd w=1.2u l=30u
XR1_4   r1_4  r1_5  vss rppd w=1.2u l=30u
XR1_5   r1_5  r1_6  vss rppd w=1.2u l=30u
XR1_6   r1_6  r1_7  vss rppd w=1.2u l=30u
XR1_7   r1_7  r1_8  vss rppd w=1.2u l=30u
XR1_8   r1_8  r1_9  vss rppd w=1.2u l=30u
XR1_9   r1_9  r1_10 vss rppd w=1.2u l=30u
XR1_10  r1_10 r1_11 vss rppd w=1.2u l=30u
XR1_11  r1_11 r1_12 vss rppd w=1.2u l=30u
XR1_12  r1_12 vss   vss rppd w=1.2u l=30u

.ends ptat
