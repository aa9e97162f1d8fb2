enable -- power-down and re-enable
* ==============================================================================
* enable.spice -- supply current with en low, and settling after en rises
* ==============================================================================
.include cells/vref.spice

* supply ramp, en pulse from its own source
Vsupply supply 0     pwl(0 0 1u 0 11u {vdd})
Rsupply supply vdd   10
Venable enable 0     pwl(0 0 1u 0 11u {vdd} 100u {vdd} 101u 0 1200u 0 1201u {vdd})
Ren     enable en    10k
Cen     en     0     50f

* device and load
Xdut  vdd en vref 0 0 0 0 0 0 0 vref
Cload vref 0 10p

.option method=gear reltol=1e-4 trtol=1 klu rshunt=1e12

.control
tran 50n 1.4m
let idd = -i(vsupply)
let vr1 = v(xdut.xcore.ns1)
set wr_vecnames
set wr_singlescale
wrdata enable.dat vref idd vr1
.endc
.end
