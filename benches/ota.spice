Aitlow loop amplifier testbench
* ==============================================================================
* ota.spice -- open-loop gain of the OTA inside the reference
* ==============================================================================
.include cells/vref.spice

* ------------------------------------------------------------------------------
* Supply, enable and load
* ------------------------------------------------------------------------------
Vsup  vsup 0    {vdd}
Rsup  vsup vdd  10
Ren   vdd  en   10k
Cload vref 0    10p

* ------------------------------------------------------------------------------
* Reference, wired as in vref.spice with the OTA inputs broken for AC
* ------------------------------------------------------------------------------
Xcore    vdd vgp vcp na nb vref 0 g
+        coarse_n0 coarse_n1 coarse_n2 coarse_n3 coarse_n4 coarse_n5 coarse_n6 coarse_n7
+        fine_n0 fine_n1 fine_n2 fine_n3 fine_n4 fine_n5 fine_n6 fine_n7 core
Xota     vdd inp inn bias enb vgp 0 ota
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

* The inductors close the loop at DC and open it above a few mHz, and the
* capacitors carry the differential drive onto the OTA side only. The bias
* input keeps its DC point and is held at AC ground, because g carries the
* loop signal once the loop is open.
Lp    nb   inp  1e6
Ln    na   inn  1e6
Lb    g    bias 1e6
Cb    bias 0    1
Cp    inp  drp  1
Cn    inn  drn  1
Vdp   drp  0    dc 0 ac  0.5
Vdn   drn  0    dc 0 ac -0.5

.nodeset v(na)=0.3 v(nb)=0.3 v(inp)=0.3 v(inn)=0.3 v(g)=0.22 v(bias)=0.22
+        v(vgp)={vdd-0.5} v(vcp)=0.3
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Where Newton fails, ngspice falls back to a transient operating point of
* 10 us by default, too short for the self-biased core and the 10 pF load.
* One millisecond lands on the settled point.
.control
optran 1 1 1 1u 1m 0
op
let vr1_op  = v(xcore.ns1)
ac dec 20 1 100meg
let vr1     = 0 * real(frequency) + op1.vr1_op
let gain    = v(vgp) / (v(inp) - v(inn))
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_vecnames
set wr_singlescale
wrdata ota.dat vr1 gain_re gain_im
.endc

.end
