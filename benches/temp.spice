temp -- output against temperature
* ==============================================================================
* temp.spice -- output against temperature, -40 to 85 C
* ==============================================================================
.include cells/vref.spice

* supply, enable and load
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10
Ren     vdd    en  10k
Xdut    vdd en vref 0 0 0 0 0 0 0 vref
Cload   vref 0 10p

* Start the sweep on the live branch. At -40 C and 0.8 V the level-shifted
* pair settled near zero current from coarser guesses.
.nodeset v(xdut.na)=0.3 v(xdut.nb)=0.3 v(xdut.g)=0.24 v(xdut.vcp)={vdd-0.6} v(xdut.vgp)={vdd-0.45}
+        v(vref)=0.55 v(xdut.xcore.ns1)=0.06

.option reltol=1e-4 klu rshunt=1e12

* Where Newton fails, ngspice falls back to a transient operating point of
* 10 us by default, too short for the self-biased core and the 10 pF load.
* One millisecond lands on the settled point.
.control
optran 1 1 1 1u 1m 0
dc temp -40 85 5
let vr1 = v(xdut.xcore.ns1)
set wr_vecnames
set wr_singlescale
wrdata temp.dat vref vr1
.endc
.end
