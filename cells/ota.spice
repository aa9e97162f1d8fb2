* ==============================================================================
* ota.spice -- two-stage Miller loop amplifier
* ==============================================================================
.subckt ota vdd inp inn bias enb out vss

* bias, two copies of M1 in series on g for about half of M1 current
XNB1 pb   bias nb1  vss  sg13_lv_nmos w=16u l=4u ng=4
XNB2 nb1  bias vss  vss  sg13_lv_nmos w=16u l=4u ng=4
XPB  pb   pb   vdd  vdd  sg13_lv_pmos w=5u  l=4u ng=1

* Tail, a copy of the bias diode. The level-shifted core has about twice the
* gain of a diode-loaded one, so the pair runs at half the current of the
* second stage to hold the loop crossover near 0.5 MHz.
XPT  tail pb   vdd  vdd  sg13_lv_pmos w=5u  l=4u ng=1

* input pair, 10u fingers in weak inversion for 0.4 V VSG at ss, -40 C
XPA  x    inp  tail tail sg13_lv_pmos w=40u l=2u ng=4
XPC  y    inn  tail tail sg13_lv_pmos w=40u l=2u ng=4

* mirror load, two 2u fingers each, drawn interleaved as 1 2 2 1
XNL1 y    y    vss  vss  sg13_lv_nmos w=4u  l=4u ng=2
XNL2 x    y    vss  vss  sg13_lv_nmos w=4u  l=4u ng=2

* second stage, twice the load density of the first stage
XN2  out  x    vss  vss  sg13_lv_nmos w=8u  l=4u ng=2
XPL  out  pb   vdd  vdd  sg13_lv_pmos w=10u l=4u ng=2

* Miller compensation, 2.2 pF and about 52 kOhm
* RZ is drawn as eight 25 um units in series, which LVS merges.
XCC  cz   out  cap_cmim w=38u l=38u
XRZ  x    cz   vss  rppd w=1u l=200u

* Supply feedforward. While vdd falls, this capacitor draws the Miller current
* out of the diode side, so the mirror hands the same current to x and vgp
* follows vdd without an input error. Keep it equal to the Miller capacitor.
XCF  y    vdd  cap_cmim w=38u l=38u

* disable clamp, bias is cut by the start-up block pulling na to vss
XNC  x    enb  vss  vss  sg13_lv_nmos w=1u  l=0.5u ng=1

.ends ota
