startup -- power-up from a 10 us supply ramp
* ==============================================================================
* startup.spice -- power-up of the reference from a supply ramp
* ==============================================================================
.include cells/vref.spice

* supply through its source impedance, en follows vdd
Vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
Rsupply supply vdd 10
Ren     vdd    en  10k
Cen     en     0   50f

* device and load
Xdut  vdd en vref 0 0 0 0 0 0 0 vref
Cload vref 0 10p

.option method=gear reltol=1e-4 trtol=1 klu rshunt=1e12

.control
tran 100n 150u
let idd = -i(vsupply)
let vr1 = v(xdut.xcore.ns1)
let na  = v(xdut.na)
let vcp = v(xdut.vcp)
let sense = v(xdut.xstartup.sense)
let sl  = v(xdut.xstartup.sl)
let sn  = v(xdut.xstartup.sn)
set wr_vecnames
set wr_singlescale
wrdata startup.dat vref vdd idd vr1 na vcp sense sl sn
.endc
.end
