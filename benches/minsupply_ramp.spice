minsupply_ramp -- lowest supply on a slow falling ramp
* ==============================================================================
* minsupply_ramp.spice -- output on a supply ramp from 0.9 V to 0.5 V
* ==============================================================================
.include cells/vref.spice

* power-up to 0.9 V, hold, then 0.2 V/ms down to 0.5 V
Vsupply supply 0     pwl(0 0 1u 0 11u 0.9 200u 0.9 2.2m 0.5)
Rsupply supply vdd   10
Ren     vdd    en    10k
Cen     en     0     50f

* device and load
Xdut  vdd en vref 0 vref
Cload vref 0 10p

.option method=gear reltol=1e-4

* Output starts at the top of the ramp, so the table walks down from 0.9 V.
.control
save v(supply) v(vref) v(xdut.xcore.ns1)
tran 200n 2.2m 200u
let vsupply = v(supply)
let vr1 = v(xdut.xcore.ns1)
set wr_vecnames
set wr_singlescale
wrdata minsupply.dat vsupply vref vr1
.endc
.end
