dip -- restart after a supply dip, en tied to vdd
* ==============================================================================
* dip.spice -- restart of the reference after a supply dip
* ==============================================================================
.include cells/vref.spice

* The supply ramps up at 1 us, falls to vdip from 100 us to 110 us, stays
* there for 200 us and returns by 320 us. en follows vdd throughout.
.param vdip=0.3
Vsupply supply 0 pwl(0 0 1u 0 11u {vdd} 100u {vdd} 110u {vdip} 310u {vdip} 320u {vdd})
Rsupply supply vdd 10
Ren     vdd    en  10k
Cen     en     0   50f

* device and load
Xdut  vdd en vref 0 0 0 0 0 0 0 vref
Cload vref 0 10p

.option method=gear reltol=1e-4 klu rshunt=1e12

.control
tran 50n 500u
let vr1 = v(xdut.xcore.ns1)
set wr_vecnames
set wr_singlescale
wrdata dip.dat vref vr1
.endc
.end
