noise -- output noise of the reference
* ==============================================================================
* noise.spice -- output noise density and its rppd share
* ==============================================================================
.include cells/vref.spice

* supply with the noise input, enable and load
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vdd 10
Ren     vdd    en  10k
Xdut    vdd en vref 0 0 0 0 0 0 0 vref
Cload   vref 0 10p

.nodeset v(xdut.na)=0.3 v(xdut.nb)=0.3 v(xdut.g)=0.22 v(xdut.vcp)=0.3 v(xdut.vgp)={vdd-0.5}

* KLU breaks .noise, so the Sparse solver is pinned here.
.option reltol=1e-4 sparse

* Where Newton fails, ngspice falls back to a transient operating point of
* 10 us by default, too short for the self-biased core and the 10 pF load.
* One millisecond lands on the settled point.
.control
optran 1 1 1 1u 1m 0
op
let vr1_op = v(xdut.xcore.ns1)
set vr1_value = "$&vr1_op"

* density spectrum
noise v(vref) vsupply dec 20 0.1 100k
setplot noise1
let onoise = onoise_spectrum
let vr1 = unitvec(length(frequency)) * $vr1_value
set wr_vecnames
set wr_singlescale
wrdata noise.dat onoise vr1

* Integrated contribution of every noise source, 10 Hz to 100 kHz. The
* per-device totals that ngspice prints beside them are wrong for OSDI
* devices, so noise.py adds up the sources itself.
noise v(vref) vsupply dec 20 10 100k 1
print all > noise_sources.txt
.endc
.end
