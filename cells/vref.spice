* ==============================================================================
* vref.spice -- voltage reference, core, OTA, start-up and trim decoder
* ==============================================================================
.include trim_decoder.spice

.subckt vref vdd en vref vss trim5 trim4 trim3 trim2 trim1 trim0

* core
Xcore    vdd vgp vcp na nb vref vss g
+        coarse_n0 coarse_n1 coarse_n2 coarse_n3 coarse_n4 coarse_n5 coarse_n6 coarse_n7
+        fine_n0 fine_n1 fine_n2 fine_n3 fine_n4 fine_n5 fine_n6 fine_n7 core

* loop amplifier, nb on the non-inverting input, bias from g
Xota     vdd nb na g enb vgp vss ota

* start-up and power-down
Xstartup vdd en enb vgp vcp na vref vss g startup

* trim code to tap selects, standard cells on vdd
Xdecoder trim5 trim4 trim3 trim2 trim1 trim0
+        coarse_n7 coarse_n6 coarse_n5 coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0 
+        fine_n7 fine_n6 fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0 
+        vdd vss trim_decoder

* Wiring between the three drawn blocks, an estimate until they are
* assembled into one macro
Xwna     na  vss cparasitic c=20f
Xwnb     nb  vss cparasitic c=20f
Xwvgp    vgp vss cparasitic c=40f
Xwvcp    vcp vss cparasitic c=20f
Xwg      g   vss cparasitic c=20f

.ends vref
