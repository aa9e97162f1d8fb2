Aitlow supply droop testbench
* ==============================================================================
* droop.spice -- output dip while the supply falls from 1.32 V to 0.9 V
* ==============================================================================
.include cells/vref.spice

* ------------------------------------------------------------------------------
* Supply, enable and load
* ------------------------------------------------------------------------------
* The reference powers up and settles at 1.32 V, then the supply falls at
* 42 mV/us from 150 us to 160 us.
Vsup  vsup 0    PWL(0 0 1u 0 11u 1.32 150u 1.32 160u 0.9)
Rsup  vsup vdd  10
Ren   vdd  en   10k
Xdut  vdd  en   vref 0 0 0 0 0 0 0 vref
Cload vref 0    10p

.option method=gear reltol=1e-4 klu rshunt=1e12
.save v(vref) v(xdut.xcore.ns1)
.tran 20n 250u 0 50n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.control
run
let vr1 = v(xdut.xcore.ns1)
set wr_vecnames
set wr_singlescale
wrdata droop.dat vref vr1
.endc

.end
