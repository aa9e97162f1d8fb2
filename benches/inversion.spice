inversion -- operating point of the PTAT pair
* ==============================================================================
* inversion.spice -- PTAT pair inversion, M2 drain voltage and level shift
* ==============================================================================
.include cells/vref.spice

* supply, enable and load
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10
Ren     vdd    en  10k
Xdut    vdd en vref 0 0 0 0 0 0 0 vref
Cload   vref 0 10p

.nodeset v(xdut.na)=0.3 v(xdut.nb)=0.3 v(xdut.g)=0.22 v(xdut.vcp)=0.3 v(xdut.vgp)={vdd-0.5}

.option reltol=1e-4

* Where Newton fails, ngspice falls back to a transient operating point of
* 10 us by default, too short for the self-biased core and the 10 pF load.
* One millisecond lands on the settled point.

* Device probes need the schematic core, because extraction renumbers devices.
.control
optran 1 1 1 1u 1m 0
op
let vr1 = v(xdut.xcore.ns1)
let vds2 = v(xdut.nb) - v(xdut.xcore.ns1)
let na   = v(xdut.na)
let vls  = v(xdut.na) - v(xdut.g)
let gm_m1  = @n.xdut.xcore.xptat.xm1.nsg13_lv_nmos[gm]
let id_m1  = @n.xdut.xcore.xptat.xm1.nsg13_lv_nmos[ids]
let gm_m2a = @n.xdut.xcore.xptat.xm2a.nsg13_lv_nmos[gm]
let id_m2a = @n.xdut.xcore.xptat.xm2a.nsg13_lv_nmos[ids]
let gm_m2b = @n.xdut.xcore.xptat.xm2b.nsg13_lv_nmos[gm]
let id_m2b = @n.xdut.xcore.xptat.xm2b.nsg13_lv_nmos[ids]
let gm_m2c = @n.xdut.xcore.xptat.xm2c.nsg13_lv_nmos[gm]
let id_m2c = @n.xdut.xcore.xptat.xm2c.nsg13_lv_nmos[ids]
let gm_m2d = @n.xdut.xcore.xptat.xm2d.nsg13_lv_nmos[gm]
let id_m2d = @n.xdut.xcore.xptat.xm2d.nsg13_lv_nmos[ids]
let gm_m2e = @n.xdut.xcore.xptat.xm2e.nsg13_lv_nmos[gm]
let id_m2e = @n.xdut.xcore.xptat.xm2e.nsg13_lv_nmos[ids]
let gm_m2f = @n.xdut.xcore.xptat.xm2f.nsg13_lv_nmos[gm]
let id_m2f = @n.xdut.xcore.xptat.xm2f.nsg13_lv_nmos[ids]
let gm_m2g = @n.xdut.xcore.xptat.xm2g.nsg13_lv_nmos[gm]
let id_m2g = @n.xdut.xcore.xptat.xm2g.nsg13_lv_nmos[ids]
let gm_m2h = @n.xdut.xcore.xptat.xm2h.nsg13_lv_nmos[gm]
let id_m2h = @n.xdut.xcore.xptat.xm2h.nsg13_lv_nmos[ids]
set wr_vecnames
set wr_singlescale
wrdata inversion.dat vr1 vds2 na vls gm_m1 id_m1 gm_m2a id_m2a gm_m2b id_m2b gm_m2c id_m2c gm_m2d id_m2d gm_m2e id_m2e gm_m2f id_m2f gm_m2g id_m2g gm_m2h id_m2h
.endc
.end
