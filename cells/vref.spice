* ==============================================================================
* vref.spice -- voltage reference, core, OTA and start-up
* ==============================================================================
.subckt vref vdd en vref vss

* core
Xcore    vdd vgp vcp na nb vref vss g core

* loop amplifier, nb on the non-inverting input, bias from g
Xota     vdd nb na g enb vgp vss ota

* start-up and power-down
Xstartup vdd en enb vgp vcp na vref vss g startup

* Wiring between the three drawn blocks, an estimate until they are
* assembled into one macro
Xwna     na  vss cparasitic c=20f
Xwnb     nb  vss cparasitic c=20f
Xwvgp    vgp vss cparasitic c=40f
Xwvcp    vcp vss cparasitic c=20f
Xwg      g   vss cparasitic c=20f

.ends vref
