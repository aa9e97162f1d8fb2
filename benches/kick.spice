kick -- start-up kick, its release and its arming level, start-up block alone
* ==============================================================================
* kick.spice -- kick current, release point and arming level of the start-up block
* ==============================================================================

* supply, en tied to vdd
Vsupply vdd 0   {vdd}
Ven     en  0   {vdd}

* vcp: the core's cascode-bias diode, fed with the unit current
Icp     vcp 0   dc 1u
XCP     vcp vcp vdd vdd sg13_lv_pmos w=1u l=10u ng=1

* vgp: a diode copy of the output leg at the unit current gives the operating
* level. The drive steps from vdd (all off) down to it over 100 us through
* 20 kOhm, so that the kick's own vgp pull-down (0.3 to 0.7 uA) moves vgp by
* a few millivolts and the leg current follows the drive. Through 200 kOhm
* the pull-down alone moved vgp by up to 140 mV, and the kick released and
* re-armed tens of times on the way (design notes, section 3.17).
Igp     gp  0   dc 1u
XGP1    gp  gp  vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XGP2    gp  gp  vdd vdd sg13_lv_pmos w=5u l=4u ng=1
Bdrive  drive 0 v = v(vdd) - (v(vdd) - v(gp)) * min(1, max(0, (time - 10u) / 100u))
Rgp     drive vgp 20k

* na: the cascoded mirror leg o1 on vgp and vcp feeds M1's side of the pair
* as in the core, a copy of M1 on g and a level-shift resistor to g, where half
* of Ms takes that side's share. Zero sources read the leg current and the
* current into the pair, and the kick is their difference.
XLG1    p1  vgp vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XLG2    p1  vgp vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XLG3    p1  vgp vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XLC1    o1  vcp p1  vdd sg13_lv_pmos w=5u l=1u ng=1
XLC2    o1  vcp p1  vdd sg13_lv_pmos w=5u l=1u ng=1
XLC3    o1  vcp p1  vdd sg13_lv_pmos w=5u l=1u ng=1
Vleg    o1  na  0
Vdiode  na  m1  0
XM1     m1  g   0   0   sg13_lv_nmos w=16u l=4u ng=4
XRL     m1  g   0   rppd w=0.5u l=300u
XMH     g   g   0   0   sg13_lv_nmos w=8u l=4u ng=2

* vref: a source behind the output's resistance and load. It holds the
* operating level while vgp steps, then falls to 0 and rises to 0.6 V, so
* the kick re-arms and releases once on the level.
Vout    out 0   pwl(0 0.53 150u 0.53 250u 0 350u 0.6)
Rout    out vref 200k
Cload   vref 0  10p

* device
Xdut    vdd en enb vgp vcp na vref 0 g startup

.option method=gear reltol=1e-4

.control
tran 50n 400u
let ileg   = i(vleg)
let idiode = i(vdiode)
let sense  = v(xdut.sense)
let sl     = v(xdut.sl)
let idle   = v(xdut.idle)
let sn     = v(xdut.sn)
set wr_vecnames
set wr_singlescale
wrdata kick.dat ileg idiode sense sl idle sn vref vdd
.endc
.end
