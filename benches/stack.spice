stack -- headroom of the OTA input stack against supply
* ==============================================================================
* stack.spice -- OTA tail headroom over a supply falling from the corner's supply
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
* One millisecond lands on the settled point.

* The tail's saturation voltage is a device probe, so this bench needs the
* schematic core.
.dc vdrop 0 {0.5-vdd} -0.01

.control
optran 1 1 1 1u 1m 0
save v(supply) v(xdut.xcore.ns1) @n.xdut.xota.xpt.nsg13_lv_pmos[vds] @n.xdut.xota.xpt.nsg13_lv_pmos[vdss]
run
let vsupply = v(supply)
let vr1 = v(xdut.xcore.ns1)
let tail_vsd = abs(@n.xdut.xota.xpt.nsg13_lv_pmos[vds])
let tail_vsat = abs(@n.xdut.xota.xpt.nsg13_lv_pmos[vdss])
set wr_vecnames
set wr_singlescale
wrdata stack.dat vsupply vr1 tail_vsd tail_vsat
.endc
.end
