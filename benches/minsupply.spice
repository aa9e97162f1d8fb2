minsupply -- lowest supply that holds the output
* ==============================================================================
* minsupply.spice -- output against a supply falling from the corner's supply
* ==============================================================================
.include cells/vref.spice

* swept supply, enable and load
Vsupply top    0      dc {vdd}
Vdrop   supply top    dc 0
Rsupply supply vdd 10
Ren     vdd    en  10k
Xdut    vdd en vref 0 0 0 0 0 0 0 vref
Cload   vref 0 10p

* Vdrop lowers the supply from the corner's vdd to 0.5 V. The figures
* are read from 0.9 V down.
.nodeset v(xdut.na)=0.3 v(xdut.nb)=0.3 v(xdut.g)=0.22 v(xdut.vcp)=0.3 v(xdut.vgp)={vdd-0.45}

.option reltol=1e-4 klu rshunt=1e12

* 1 mV steps keep the interpolation error of the drop-out point far below the
* spread between corners.
* Where Newton fails, ngspice falls back to a transient operating point of
* 10 us by default, too short for the self-biased core and the 10 pF load.
* One millisecond lands on the settled point.
.dc vdrop 0 {0.5-vdd} -0.001

.control
optran 1 1 1 1u 1m 0
run
let vsupply = v(supply)
let vr1 = v(xdut.xcore.ns1)
set wr_vecnames
set wr_singlescale
wrdata minsupply.dat vsupply vref vr1
.endc
.end
