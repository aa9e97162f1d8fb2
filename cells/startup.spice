* ==============================================================================
* startup.spice -- start-up kick, release and power-down switches
* ==============================================================================
.subckt startup vdd en enb vgp vcp na vref vss g

* EN inverter
XIP  enb   en    vdd  vdd  sg13_lv_pmos w=0.5u  l=1u    ng=1
XIN  enb   en    vss  vss  sg13_lv_nmos w=0.5u  l=1u    ng=1

* enx, en buffered for the offset gates, which would otherwise load en with
* 0.4 pF and couple the sense node's swing into it
XBP  enx   enb   vdd  vdd  sg13_lv_pmos w=0.5u  l=1u    ng=1
XBN  enx   enb   vss  vss  sg13_lv_nmos w=0.5u  l=1u    ng=1

* power-down switches
XSG  vgp   en    vdd  vdd  sg13_lv_pmos w=1u    l=0.5u  ng=1
XSA  na    enb   vss  vss  sg13_lv_nmos w=1u    l=1u    ng=1
XSR  sense enb   vss  vss  sg13_lv_nmos w=0.5u  l=1u    ng=1

* Output pull-down, on while the sense leg is idle, which includes power-down.
* Without it the 10 pF load drains only through RS and the DTMOS and still
* holds 65 to 290 mV after 1 ms. Minimum-length lv NMOS have the highest
* threshold in this kit, and three in series leak 68 pA at ff and 85 C, which
* lowers vref by 11 uV, where one long device leaks 2 to 6 nA. The stack
* still sinks 0.6 uA with 10 mV across it at ss, -40 C.
XSO1 vref  idle  o2   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XSO2 o2    idle  o3   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XSO3 o3    idle  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* sense leg, half a mirror leg behind its own cascode
XS1  sp    vgp   vdd  vdd  sg13_lv_pmos w=5u    l=4u    ng=1
XS2  sense vcp   sp   vdd  sg13_lv_pmos w=5u    l=1u    ng=1

* The sense resistor (about 52 kOhm) only lets a testbench read the sense
* current as a voltage. It drops under 10 mV. Eight units fold it in the layout.
XRM1 sense m2    vss  rppd w=0.5u l=12.5u
XRM2 m2    m3    vss  rppd w=0.5u l=12.5u
XRM3 m3    m4    vss  rppd w=0.5u l=12.5u
XRM4 m4    m5    vss  rppd w=0.5u l=12.5u
XRM5 m5    m6    vss  rppd w=0.5u l=12.5u
XRM6 m6    m7    vss  rppd w=0.5u l=12.5u
XRM7 m7    m8    vss  rppd w=0.5u l=12.5u
XRM8 m8    sl    vss  rppd w=0.5u l=12.5u

* sense load, three fingers of M1 in series on g, 1/12 of M1 against half a
* leg, so the sense leg takes over once the mirror carries a fifth of the kick
XL1  sl   g    l2   vss  sg13_lv_nmos w=4u   l=4u   ng=1
XL2  l2   g    l3   vss  sg13_lv_nmos w=4u   l=4u   ng=1
XL3  l3   g    vss  vss  sg13_lv_nmos w=4u   l=4u   ng=1

* Sense offset, 55 to 95 nA while en is high. The load alone compares the
* sense leg with a copy of M1, a ratio that holds at any current, and a state
* near 5 nA with vref at 0.28 V then kept the kick off at -40 C. With the
* offset the leg reads as running only above about a fifth of the unit
* current. The gates sit on enx, so that their tunnelling current stops in
* power-down.
XSF1 sense enx   sf1  vss  sg13_lv_nmos w=0.15u l=50u   ng=1
XSF2 sf1   enx   sf2  vss  sg13_lv_nmos w=0.15u l=50u   ng=1
XSF3 sf2   enx   sf3  vss  sg13_lv_nmos w=0.15u l=50u   ng=1
XSF4 sf3   enx   sf4  vss  sg13_lv_nmos w=0.15u l=50u   ng=1
XSF5 sf4   enx   vss  vss  sg13_lv_nmos w=0.15u l=50u   ng=1

* kick into na, 0.34 to 0.98 uA from ss to ff
XK1  k1   sn   vdd  vdd  sg13_lv_pmos w=0.5u l=10u  ng=1
XK2  k2   sn   k1   vdd  sg13_lv_pmos w=0.5u l=10u  ng=1
XK3  na   enb  k2   vdd  sg13_lv_pmos w=0.5u l=1u   ng=1

* Hold sense near vss while vdd ramps. The cascode's drain couples it
* upwards, and it must stay low until current flows through the cascode.
XCS  sense vss   cap_cmim w=12u l=12u

* idle, high while the sense leg carries less than its load. This gate and
* the two below are sized as the EN inverter.
XEP  idle  sense vdd  vdd  sg13_lv_pmos w=0.5u  l=1u    ng=1
XEN  idle  sense vss  vss  sg13_lv_nmos w=0.5u  l=1u    ng=1

* Arming level. under is high while vref is below the level, where XD sinks
* the current of the copy XH0, about 1/50 of a mirror leg. While the kick is
* on, XH1 and XH2 add as much again, which lifts the level for hysteresis.
* A long XD keeps the level within about 80 mV from ss and -40 C to ff and
* 85 C. The copies charge under only once the core runs, so XHP holds under
* high while en is low, and the level is armed when en rises.
XD   under vref  vss  vss  sg13_lv_nmos w=1u    l=16u   ng=1
XH0  under vgp   vdd  vdd  sg13_lv_pmos w=0.3u  l=8u    ng=1
XH1  h1    vgp   vdd  vdd  sg13_lv_pmos w=0.3u  l=8u    ng=1
XHP  under en    vdd  vdd  sg13_lv_pmos w=0.5u  l=1u    ng=1
XH2  under sn    h1   vdd  sg13_lv_pmos w=0.5u  l=1u    ng=1

* kick gate sn, high only when the sense leg runs and vref is above the level
XGP1 g1    idle  vdd  vdd  sg13_lv_pmos w=0.5u  l=1u    ng=1
XGP2 sn    under g1   vdd  sg13_lv_pmos w=0.5u  l=1u    ng=1
XGN1 sn    idle  vss  vss  sg13_lv_nmos w=0.5u  l=1u    ng=1
XGN2 sn    under vss  vss  sg13_lv_nmos w=0.5u  l=1u    ng=1

* kick, high while the kick is on and en is high
XQP1 q1    sn    vdd  vdd  sg13_lv_pmos w=0.5u  l=1u    ng=1
XQP2 kick  enb   q1   vdd  sg13_lv_pmos w=0.5u  l=1u    ng=1
XQN1 kick  sn    vss  vss  sg13_lv_nmos w=0.5u  l=1u    ng=1
XQN2 kick  enb   vss  vss  sg13_lv_nmos w=0.5u  l=1u    ng=1

* vgp pull-down while the kick is on, two long devices for 0.3 to 0.7 uA
XV1  vgp   kick  v1   vss  sg13_lv_nmos w=0.15u l=20u   ng=1
XV2  v1    kick  vss  vss  sg13_lv_nmos w=0.15u l=20u   ng=1

.ends startup
