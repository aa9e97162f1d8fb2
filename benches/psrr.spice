psrr -- supply rejection
* ==============================================================================
* psrr.spice -- supply rejection, 1 V AC on the supply
* ==============================================================================
.include cells/vref.spice

* supply with AC, enable and load
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vdd 10
Ren     vdd    en  10k
Xdut    vdd en vref 0 0 0 0 0 0 0 vref
Cload   vref 0 10p

* Guesses near the live point. Under mismatch at slow_cold, coarser ones left
* the extracted blocks at the zero-current point or at an unstable one.
.nodeset v(xdut.na)=0.3 v(xdut.nb)=0.3 v(xdut.g)=0.22 v(xdut.vcp)={vdd-0.6} v(xdut.vgp)={vdd-0.5}
+        v(vref)=0.55 v(xdut.xcore.ns1)=0.06

.option reltol=1e-4 klu rshunt=1e12

* Where Newton fails, ngspice falls back to a transient operating point of
* 10 us by default, too short for the self-biased core and the 10 pF load.
* One millisecond lands on the settled point.
* The AC analysis solves its own operating point, and at slow_cold a second
* solve that started from the first one's state lost the time step; reset
* starts it afresh, as the first.
.control
optran 1 1 1 1u 1m 0
op
let vr1_op = v(xdut.xcore.ns1)
set vr1_value = "$&vr1_op"
reset
ac dec 20 10 10meg
let vref_re = real(v(vref))
let vref_im = imag(v(vref))
let vr1 = unitvec(length(frequency)) * $vr1_value
set wr_vecnames
set wr_singlescale
wrdata psrr.dat vref_re vref_im vr1
.endc
.end
