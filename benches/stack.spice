stack -- headroom of the OTA input stack and the output leg against supply
* ==============================================================================
* stack.spice -- OTA tail and output-leg headroom over a falling supply
* ==============================================================================
.include cells/vref.spice

* swept supply, enable and load
Vsupply top    0      dc {vdd}
Vdrop   supply top    dc 0
Rsupply supply vdd 10
Ren     vdd    en  10k
Xdut    vdd en vref 0 0 0 0 0 0 0 vref
Cload   vref 0 10p

* Vdrop lowers the supply from the corner's vdd to 0.5 V.
.nodeset v(xdut.na)=0.3 v(xdut.nb)=0.3 v(xdut.g)=0.22 v(xdut.vcp)=0.3 v(xdut.vgp)={vdd-0.45}

.option reltol=1e-4

* Where Newton fails, ngspice falls back to a transient operating point of
* 10 us by default, too short for the self-biased core and the 10 pF load.
* One millisecond lands on the settled point. At slow_cold Newton's method
* fails with the tap mux near its threshold, and the transient point lost the
* time step in steps of 1 us and 100 ns, so it takes 20 ns steps.

* Saturation voltages are device probes, so this bench needs the schematic
* core. The output leg is one unit of XP3 and its cascode, which end at vtop,
* above vref by the string between vtop and the selected tap.
.dc vdrop 0 {0.5-vdd} -0.01

.control
optran 1 1 1 20n 1m 0
save v(supply) v(xdut.xcore.ns1) v(xdut.xcore.vtop) v(vref)
+    @n.xdut.xota.xpt.nsg13_lv_pmos[vds] @n.xdut.xota.xpt.nsg13_lv_pmos[vdss]
+    @n.xdut.xcore.xmirror.xp3a.nsg13_lv_pmos[vds] @n.xdut.xcore.xmirror.xp3a.nsg13_lv_pmos[vdss]
+    @n.xdut.xcore.xmirror.xc3a.nsg13_lv_pmos[vds] @n.xdut.xcore.xmirror.xc3a.nsg13_lv_pmos[vdss]
run
let vsupply = v(supply)
let vr1 = v(xdut.xcore.ns1)
let vtop = v(xdut.xcore.vtop)
let tail_vsd = abs(@n.xdut.xota.xpt.nsg13_lv_pmos[vds])
let tail_vsat = abs(@n.xdut.xota.xpt.nsg13_lv_pmos[vdss])
let leg_vsd = abs(@n.xdut.xcore.xmirror.xp3a.nsg13_lv_pmos[vds])
let leg_vsat = abs(@n.xdut.xcore.xmirror.xp3a.nsg13_lv_pmos[vdss])
let cas_vsd = abs(@n.xdut.xcore.xmirror.xc3a.nsg13_lv_pmos[vds])
let cas_vsat = abs(@n.xdut.xcore.xmirror.xc3a.nsg13_lv_pmos[vdss])
set wr_vecnames
set wr_singlescale
wrdata stack.dat vsupply vr1 vtop vref tail_vsd tail_vsat leg_vsd leg_vsat cas_vsd cas_vsat
.endc
.end
