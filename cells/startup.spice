* ==============================================================================
* startup.spice -- start-up kick, sense leg and power-down switches
* ==============================================================================
.subckt startup vdd en enb vgp vcp na vref vss g

* EN inverter
XIP  enb  en   vdd  vdd  sg13_lv_pmos w=0.5u l=1u   ng=1
XIN  enb  en   vss  vss  sg13_lv_nmos w=0.5u l=1u   ng=1

* power-down switches
XSG  vgp  en   vdd  vdd  sg13_lv_pmos w=1u   l=0.5u ng=1
XSA  na   enb  vss  vss  sg13_lv_nmos w=1u   l=1u   ng=1
XSR  sn   enb  vss  vss  sg13_lv_nmos w=0.5u l=1u   ng=1

* Output pull-down. Without it the 10 pF load drains only through RS and the
* DTMOS and still holds 65 to 290 mV after 1 ms. Minimum-length lv NMOS have
* the highest threshold in this kit, and three in series leak 68 pA at ff and
* 85 C, which lowers vref by 11 uV, where one long device leaks 2 to 6 nA.
* The stack still sinks 0.6 uA with 10 mV across it at ss, -40 C.
XSO1 vref enb  o2   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XSO2 o2   enb  o3   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XSO3 o3   enb  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1

* sense leg, half a mirror leg behind its own cascode
XS1  sp   vgp  vdd  vdd  sg13_lv_pmos w=5u   l=4u   ng=1
XS2  sn   vcp  sp   vdd  sg13_lv_pmos w=5u   l=1u   ng=1

* The sense resistor (about 52 kOhm) only lets a testbench read the sense
* current as a voltage. It drops under 10 mV. Eight units fold it in the layout.
XRM1 sn   m2   vss  rppd w=0.5u l=12.5u
XRM2 m2   m3   vss  rppd w=0.5u l=12.5u
XRM3 m3   m4   vss  rppd w=0.5u l=12.5u
XRM4 m4   m5   vss  rppd w=0.5u l=12.5u
XRM5 m5   m6   vss  rppd w=0.5u l=12.5u
XRM6 m6   m7   vss  rppd w=0.5u l=12.5u
XRM7 m7   m8   vss  rppd w=0.5u l=12.5u
XRM8 m8   sl   vss  rppd w=0.5u l=12.5u

* sense load, three fingers of M1 in series on g, 1/12 of M1, so the kick
* releases at a sixth of the sense current
XL1  sl   g    l2   vss  sg13_lv_nmos w=4u   l=4u   ng=1
XL2  l2   g    l3   vss  sg13_lv_nmos w=4u   l=4u   ng=1
XL3  l3   g    vss  vss  sg13_lv_nmos w=4u   l=4u   ng=1

* kick into na, 0.34 to 0.98 uA from ss to ff
XK1  k1   sn   vdd  vdd  sg13_lv_pmos w=0.5u l=10u  ng=1
XK2  k2   sn   k1   vdd  sg13_lv_pmos w=0.5u l=10u  ng=1
XK3  na   enb  k2   vdd  sg13_lv_pmos w=0.5u l=1u   ng=1

* Hold sn near vss while vdd ramps. The kick gate couples sn upwards, and sn
* must stay low until current flows through the sense cascode.
XCS  sn   vss  cap_cmim w=12u l=12u

.ends startup
