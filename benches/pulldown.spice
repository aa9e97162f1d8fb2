pulldown -- output shift from the leakage of the off output pull-down
* ==============================================================================
* pulldown.spice -- output shift from one off pull-down stack
* ==============================================================================
.include cells/vref.spice

* supply ramp, en follows vdd
Vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
Rsupply supply vdd 10
Ren     vdd    en  10k
Cen     en     0   50f
Renx    vdd    enx 10k
Cenx    enx    0   50f

* Two equal references share the supply. The second carries one more copy of
* the output pull-down stack, gate at vss as enb sits while en is high, so the
* output difference is the shift that one stack causes.
Xdut  vdd en  vref  0 0 0 0 0 0 0 vref
Cload vref  0 10p
Xdup  vdd enx vrefx 0 0 0 0 0 0 0 vref
Cdup  vrefx 0 10p

* extra stack, its current read through a zero source
Vleak vrefx o1 0
XP1   o1 0 o2 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XP2   o2 0 o3 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XP3   o3 0 0  0 sg13_lv_nmos w=0.3u l=0.13u ng=1

.option method=gear reltol=1e-4 klu rshunt=1e12

.control
tran 20n 150u
let vr1   = v(xdut.xcore.ns1)
let vr1x  = v(xdup.xcore.ns1)
let ileak = i(vleak)
set wr_vecnames
set wr_singlescale
wrdata pulldown.dat vref vrefx ileak vr1 vr1x
.endc
.end
