* ==============================================================================
* ptat.spice -- level-shifted weak-inversion PTAT pair and R1
* ==============================================================================
.subckt ptat na nb ns1 g vss

* M1, four 4u/4u fingers on the shared gate g
* 16u/4u keeps gm UT / ID above 0.6 at 1 uA, and 4 um fingers keep VGS high
XM1  na  g   vss vss sg13_lv_nmos w=16u l=4u ng=4

* M2, eight copies of M1 drawn as separate instances for their own mismatch
XM2a nb  g   ns1 vss sg13_lv_nmos w=16u l=4u ng=4
XM2b nb  g   ns1 vss sg13_lv_nmos w=16u l=4u ng=4
XM2c nb  g   ns1 vss sg13_lv_nmos w=16u l=4u ng=4
XM2d nb  g   ns1 vss sg13_lv_nmos w=16u l=4u ng=4
XM2e nb  g   ns1 vss sg13_lv_nmos w=16u l=4u ng=4
XM2f nb  g   ns1 vss sg13_lv_nmos w=16u l=4u ng=4
XM2g nb  g   ns1 vss sg13_lv_nmos w=16u l=4u ng=4
XM2h nb  g   ns1 vss sg13_lv_nmos w=16u l=4u ng=4

* Ms, a copy of M1 that sinks both level-shift currents, I/2 each
XMS  g   g   vss vss sg13_lv_nmos w=16u l=4u ng=4

* Level shift, twelve narrow units a side, drawn interleaved
* 156 kOhm at I/2 puts na and nb 83 mV above g at ff, 85 C, for VDS2 over 4 UT
XRLA_1   na    la2   vss rppd w=0.5u l=25u
XRLA_2   la2   la3   vss rppd w=0.5u l=25u
XRLA_3   la3   la4   vss rppd w=0.5u l=25u
XRLA_4   la4   la5   vss rppd w=0.5u l=25u
XRLA_5   la5   la6   vss rppd w=0.5u l=25u
XRLA_6   la6   la7   vss rppd w=0.5u l=25u
XRLA_7   la7   la8   vss rppd w=0.5u l=25u
XRLA_8   la8   la9   vss rppd w=0.5u l=25u
XRLA_9   la9   la10  vss rppd w=0.5u l=25u
XRLA_10  la10  la11  vss rppd w=0.5u l=25u
XRLA_11  la11  la12  vss rppd w=0.5u l=25u
XRLA_12  la12  g     vss rppd w=0.5u l=25u

XRLB_1   nb    lb2   vss rppd w=0.5u l=25u
XRLB_2   lb2   lb3   vss rppd w=0.5u l=25u
XRLB_3   lb3   lb4   vss rppd w=0.5u l=25u
XRLB_4   lb4   lb5   vss rppd w=0.5u l=25u
XRLB_5   lb5   lb6   vss rppd w=0.5u l=25u
XRLB_6   lb6   lb7   vss rppd w=0.5u l=25u
XRLB_7   lb7   lb8   vss rppd w=0.5u l=25u
XRLB_8   lb8   lb9   vss rppd w=0.5u l=25u
XRLB_9   lb9   lb10  vss rppd w=0.5u l=25u
XRLB_10  lb10  lb11  vss rppd w=0.5u l=25u
XRLB_11  lb11  lb12  vss rppd w=0.5u l=25u
XRLB_12  lb12  g     vss rppd w=0.5u l=25u

* R1, ten units of 6.5 kOhm, about 0.96 uA at 27 C
XR1_1   ns1    r1_2   vss rppd w=1.2u l=30u
XR1_2   r1_2   r1_3   vss rppd w=1.2u l=30u
XR1_3   r1_3   r1_4   vss rppd w=1.2u l=30u
XR1_4   r1_4   r1_5   vss rppd w=1.2u l=30u
XR1_5   r1_5   r1_6   vss rppd w=1.2u l=30u
XR1_6   r1_6   r1_7   vss rppd w=1.2u l=30u
XR1_7   r1_7   r1_8   vss rppd w=1.2u l=30u
XR1_8   r1_8   r1_9   vss rppd w=1.2u l=30u
XR1_9   r1_9   r1_10  vss rppd w=1.2u l=30u
XR1_10  r1_10  vss    vss rppd w=1.2u l=30u

.ends ptat
