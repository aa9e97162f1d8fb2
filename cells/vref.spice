* ==============================================================================
* vref.spice -- voltage reference, core, OTA and start-up
* ==============================================================================
.subckt vref vdd en vref vss

* core
Xcore    vdd vgp vcp na nb vref vss core

* loop amplifier, nb on the non-inverting input, bias from na
Xota     vdd nb na na enb vgp vss ota

* start-up and power-down
Xstartup vdd en enb vgp vcp na vref vss startup

* Wiring between the three drawn blocks, an estimate until they are
* assembled into one macro
Xwna     na  vss cparasitic c=20f
Xwnb     nb  vss cparasitic c=20f
Xwvgp    vgp vss cparasitic c=40f
Xwvcp    vcp vss cparasitic c=20f

.ends vref
