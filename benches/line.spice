line -- output against supply
* ==============================================================================
* line.spice -- output against supply, 0.9 to 1.32 V
* ==============================================================================
.include cells/vref.spice

* swept supply, enable and load
Vsupply supply 0 dc 1.32
Rsupply supply vdd 10
Ren     vdd    en  10k
Xdut    vdd en vref 0 0 0 0 0 0 0 vref
Cload   vref 0 10p

.nodeset v(xdut.na)=0.3 v(xdut.nb)=0.3 v(xdut.g)=0.22 v(xdut.vcp)=0.3 v(xdut.vgp)=0.8

.option reltol=1e-4 klu rshunt=1e12

* Where Newton fails, ngspice falls back to a transient operating point of
* 10 us by default, too short for the self-biased core and the 10 pF load.
* One millisecond lands on the settled point.
.control
optran 1 1 1 1u 1m 0
dc vsupply 1.32 0.9 -0.01
let vsupply = v(supply)
let vr1 = v(xdut.xcore.ns1)
set wr_vecnames
set wr_singlescale
wrdata line.dat vsupply vref vr1
.endc
.end
