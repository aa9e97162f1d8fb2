mux -- on-resistance and leakage shift of the tap mux
* ==============================================================================
* mux.spice -- tap mux on-resistance and leakage shift at code 0
* ==============================================================================
.include cells/vref.spice

* supply, enable and load
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10
Ren     vdd    en  10k
Xdut    vdd en vref 0 0 0 0 0 0 0 vref
Cload   vref 0 10p

* AC test current into vref with no DC part, so the switches keep the
* operating point of an unloaded output
Iprobe  0 vref dc 0 ac 1

.nodeset v(xdut.na)=0.3 v(xdut.nb)=0.3 v(xdut.g)=0.24 v(xdut.vcp)={vdd-0.6} v(xdut.vgp)={vdd-0.45}
+        v(vref)=0.55 v(xdut.xcore.ns1)=0.06

.option reltol=1e-4 klu rshunt=1e12

* Code 0 selects tap t32 through XF40 and XC4. The drop from vref to t32
* under the test current is the on-resistance of the pair, and the DC drop
* is the shift by the leakage that flows through it.
* At slow_cold Newton's method fails with the mux near its threshold, and the
* transient operating point lost the time step in 1 us steps, so it takes
* 100 ns steps.
.control
optran 1 1 1 100n 1m 0
op
let op_vr1   = v(xdut.xcore.ns1)
let op_shift = v(vref) - v(xdut.xcore.t32)
set vr1_value   = "$&op_vr1"
set shift_value = "$&op_shift"
ac lin 1 1 1
let vr1      = unitvec(length(frequency)) * $vr1_value
let shift    = unitvec(length(frequency)) * $shift_value
let vref_re  = real(v(vref))
let vref_im  = imag(v(vref))
let tap_re   = real(v(xdut.xcore.t32))
let tap_im   = imag(v(xdut.xcore.t32))
set wr_vecnames
set wr_singlescale
wrdata mux.dat vr1 shift vref_re vref_im tap_re tap_im
.endc
.end
