loop -- loop gain of the OTA and core, Tian probe in vgp
* ==============================================================================
* loop.spice -- loop gain through a Tian probe in the vgp net
* ==============================================================================

.include cells/trim_decoder.spice

* supply, enable and load
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10
Ren     vdd    en  10k
Cload   vref   0   10p

* reference as wired in vref.spice, the OTA output opened by the probe
Xcore    vdd vgp     vcp na nb vref 0 g
+        coarse_n0 coarse_n1 coarse_n2 coarse_n3 coarse_n4 coarse_n5 coarse_n6 coarse_n7
+        fine_n0 fine_n1 fine_n2 fine_n3 fine_n4 fine_n5 fine_n6 fine_n7 core
Xota     vdd nb na g enb vgp_ota 0 ota
Xstartup vdd en enb vgp vcp na vref 0 g startup
Xdecoder 0 0 0 0 0 0
+        coarse_n7 coarse_n6 coarse_n5 coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+        fine_n7 fine_n6 fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0
+        vdd 0 trim_decoder
Xwna     na  0 cparasitic c=20f
Xwnb     nb  0 cparasitic c=20f
Xwvgp    vgp 0 cparasitic c=40f
Xwvcp    vcp 0 cparasitic c=20f
Xwg      g   0 cparasitic c=20f

* Tian probe, from the OTA output into vgp
Vprobe vgp_ota vgp dc 0 ac 0
Iprobe 0       vgp dc 0 ac 0

* Guesses near the live point. Under mismatch at slow_cold, coarser ones left
* the extracted blocks at the zero-current point or at an unstable one.
.nodeset v(na)=0.3 v(nb)=0.3 v(g)=0.22 v(vcp)={vdd-0.6} v(vgp)={vdd-0.5}
+        v(vref)=0.55 v(xcore.ns1)=0.06

.option reltol=1e-4 klu rshunt=1e12

* Where Newton fails, ngspice falls back to a transient operating point of
* 10 us by default, too short for the self-biased core and the 10 pF load.
* One millisecond lands on the settled point.
.control
optran 1 1 1 1u 1m 0
op
set vr1_value = "$&v(xcore.ns1)"

alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 10 100meg
let va = v(vgp_ota)
let vb = v(vgp)

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 100meg
let va_v_re = real(ac1.va)
let va_v_im = imag(ac1.va)
let vb_v_re = real(ac1.vb)
let vb_v_im = imag(ac1.vb)
let ip_i_re = real(i(vprobe))
let ip_i_im = imag(i(vprobe))
let vr1 = unitvec(length(frequency)) * $vr1_value

set wr_vecnames
set wr_singlescale
wrdata loop.dat va_v_re va_v_im vb_v_re vb_v_im ip_i_re ip_i_im vr1
.endc
.end
