======================================
Aitlow voltage reference: design notes
======================================

Each note below records a design attempt that failed, with its cause and the fix. Core runs used plain ngspice with an ideal loop amplifier around the core, OTA and start-up runs used ``signoff sim`` with one bench at one corner or plain ngspice decks. Every figure is from the schematic unless its note names an extracted block.

1 Core
======

1.1 PTAT pair out of saturation when hot
----------------------------------------

The first pair used 20u/2u units. V(R1) rose from 49 mV at -40 C and then fell back to 60 mV at 85 C, where VT ln 8 alone gives 64 mV. Long NMOS in this kit have very low thresholds, so the diode-connected M2 had a gate-source voltage of about 90 mV with 60 mV on its source, and only about 30 mV of drain-source voltage. The fix is a 4u/4u unit, whose VGS of about 0.25 V keeps M2 saturated at 85 C. V(R1) is then 77 mV at 27 C and nearly linear in temperature.

1.2 Output below the window with a narrow DTMOS
-----------------------------------------------

With a 20u/2u DTMOS the flattest drift came with 20 RS units, at an output of only 0.43 V. The PTAT core current makes the DTMOS slope shallower than it is at a fixed current, and the zero-slope output follows. A sweep of the DTMOS width (40u, 80u, 120u at 2u) moved the zero-slope output to 0.49, 0.53 and 0.55 V. The 80u/2u device with RS/R1 = 2 centres the output at 0.533 V.

1.3 PTAT pair held out of weak inversion by the mismatch row
------------------------------------------------------------

The 4u/4u unit leaves M1 in moderate inversion, with gm UT / ID of 0.48, 0.51 and 0.44 at typical, slow_cold and fast_hot, while M2's drain-source voltage is only 3.7 UT at fast_hot. The target was gm UT / ID of at least 0.6 on M1 and every M2 unit at every corner, with M2's drain-source voltage at least 4 UT at fast_hot. Three shorter units with a larger aspect ratio were tried, each with R1 cut to nine units for about 1 uA and with RS and the DTMOS set again for a flat drift. Every copy of M1 (OTA bias, vcp sink, sense load) was rescaled with the unit. The figures in the table below come from the schematic, by ``signoff sim signoff/vref.toml inversion --schematic`` and ``temp --at vdd=0.9`` at the three corners and by ``startup --samples 30 --at vdd=0.9`` at typical, run on a copy of the project holding each attempt's cells.

.. list-table::
   :header-rows: 1

   * - Unit
     - RS, DTMOS
     - gm UT / ID, M1 and M2 (least)
     - VDS2 at fast_hot
     - Drift at 0.9 V (typical, slow_cold, fast_hot)
     - Mismatch sigma over mean
   * - 8u/0.13u
     - 30 units, 40u/2u
     - 0.698, 0.715
     - 4.73 UT
     - 96, 894, 120 ppm/C
     - 2.65 %
   * - 8u/0.25u
     - 30 units, 40u/2u
     - 0.738, 0.769
     - 2.42 UT
     - 95, 72, 202 ppm/C
     - 1.84 %
   * - 6u/1u
     - 27 units, 60u/2u
     - 0.664, 0.785
     - 2.08 UT
     - 74, 53, 232 ppm/C
     - 0.96 %
   * - 4u/4u (kept)
     - 24 units, 80u/2u
     - 0.437, 0.698
     - 3.66 UT
     - 28, 42, 64 ppm/C
     - 0.71 %

Only the shortest unit reaches 4 UT at fast_hot, because only channels near the minimum length raise the threshold enough (in a plain ngspice run at typical, the gate-source voltage of a 4 um wide NMOS diode at 1 uA rises by 91 mV from 4 um to 0.13 um long). Its gate area of 1 um2 and the kit's length mismatch, which does not shrink with area, take the output sigma to 2.65 %, over the limit of 2 %. A larger area at that length lowers the current density and with it VDS2 (3.4 UT and 2.39 % at 16u/0.13u, in plain ngspice operating-point runs with the same seeds). The longer units keep their mismatch but leave M2 at about 2 UT at fast_hot, where its drain-source voltage no longer saturates the diode. V(R1) then bends down at 85 C. In plain ngspice sweeps of the 6u/1u unit over RS of 24 to 33 units and DTMOS widths of 30u to 60u, the drift at fast_hot lay between 191 and 306 ppm/C, and the one setting under 200 ppm/C put the typical output at 0.576 V, too near the top of the window for the start-up mismatch row. The 4u/4u unit is kept, because it holds every row with margin. M1's inversion stays open in the pending list as ptat_inversion, with the figures of the kept design. A higher unit current would lift both limits together, but the supply row leaves no room for it.

1.4 DTMOS drawn with fingers
----------------------------

The first drawing split the 80u/2u DTMOS into eight fingers of 10 um. In the kit's model the output at typical then fell from 0.534 V (one finger) to 0.485, 0.411 and 0.403 V with two, four and eight fingers (``signoff sim`` of the startup bench on the schematic). The finger count changes the source and drain junction areas that the model computes, and the source-to-well junction of this device is forward biased by about 0.38 V. The device is drawn as one 80 um finger, laid on its side over its own n-well tie, and extracts as one device of that width.

1.5 Inner probes lost in the extracted core
-------------------------------------------

Every bench read the core current from v(xdut.xcore.xptat.ns1), a net inside the ptat cell. With the extracted core in place, ngspice stopped with "no such vector vr1", because the flat extracted netlist names that net xptat_ns1 and signoff renames a probe only where its path starts at the drawn cell's own instance in the deck, which vref.spice hides. ns1 and ns are now ports of ptat and ctat and nets of the core itself, labelled like the ports, and the benches probe v(xdut.xcore.ns1). The same name then resolves in the schematic, in the extracted core and under a layout fault.

1.6 Level-shifted PTAT pair
---------------------------

M1 and M2 share one gate node g, which sits a level shift below both drains. Each drain reaches g through its own resistor (RLA from na, RLB from nb, each twelve 0.5u/25u rppd units in series, 156 kOhm), and Ms, a copy of M1, sinks both resistor currents at g. The mirror legs o1 and o2 are three 5u/4u units each and o3 two, so o1 and o2 carry 1.5 I, a = 0.5, and K stays 1. M1 is four 4u/4u fingers and each of the eight M2 units a copy of it. Every copy of M1 takes its gate from g and is built from M1's 4 um fingers: the OTA bias (two copies of M1 in series), the vcp sink (one finger) and the start-up sense load (three fingers in series, 1/12 of M1 as before). R1 is ten units (RS/R1 = 2.8 with 28 RS units), and the DTMOS is 55u/2u. The OTA tail is now a copy of the OTA's bias diode, half of its former current.

The sizings below failed on the way. Each was run in plain ngspice on parameterised copies of the cells (schematic, operating points, loop-gain and temperature sweeps at typical, slow_cold and fast_hot).

- A level shift of 2.6 R1 with the mirror at 4:4:3 left Vls at 59 mV and VDS2 at 3.57 UT at fast_hot, where VGS2 is only 50 mV. a Rls / R1 must be about 1.2 for 4 UT.
- Copies of M1 drawn as single wide fingers carried more current than M1 itself, because a wider finger has a lower threshold in this kit (52, 72 and 149 nA per um at 1, 4 and 16 um, VGS = 0.2 V, L = 4 um, typical). The OTA bias ran at 1.1 uA instead of 0.5 uA, and the supply current was 9.5 uA. Every copy is now made of 4 um fingers.
- With a = 1/4 (5:5:4 units of 2.5u/4u, Rls of 46 units of 6.5 kOhm) and the OTA unchanged, the loop gain rose by 10 dB and the phase margin was 6, 17 and -3 deg at crossovers of 1.4, 1.1 and 1.5 MHz. A tail cut to a quarter or an eighth left a plateau of loop gain near 0 dB from 0.3 to 1 MHz, carried from g through the OTA bias to the second-stage load, and moved the pole of the OTA's mirror diode, loaded by the 2.2 pF feed-forward capacitor, down to about 250 kHz. a = 1/2 needs half the level-shift resistance and halves the core gain, and a tail at half the second-stage current then leaves at least 69 deg.
- An M1 of three 4u/4u fingers, which a = 1/3 allows with a two-finger Ms, reached gm UT / ID of only 0.591 at fast_hot.

The table below compares the kept sizing with the diode-connected pair. Every figure is from the schematic. The rows come from ``signoff sim signoff/vref.toml startup temp line psrr loop droop --schematic -j 3`` on commit 20d0e4a (diode pair) and 7af667f (level-shifted pair). The inversion and stack figures come from ``signoff sim signoff/vref.toml inversion --schematic`` and ``signoff sim signoff/vref.toml stack --corner CORNER --schematic`` on commit 7af667f and on commit c01fb10, whose cells are those of 20d0e4a, and the diode pair's bow from the temp bench on c01fb10. The ota and kick figures are from ``signoff sim signoff/vref.toml ota --schematic`` and ``signoff sim signoff/startup.toml kick --schematic`` on commit 7af667f. The mismatch rows use 30 samples, and the start-up mismatch row 30 samples at each of its eight conditions. Triples are typical, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit or target
     - Diode pair
     - Level-shifted pair
   * - gm UT / ID of M1
     - at least 0.6
     - 0.475, 0.509, 0.437
     - 0.662, 0.685, 0.633
   * - gm UT / ID of M2, least unit
     - at least 0.6
     - 0.726, 0.744, 0.698
     - 0.799, 0.802, 0.790
   * - VDS2
     - at least 4 UT at fast_hot
     - 6.98, 12.7, 3.67 UT
     - 7.73, 13.6, 4.25 UT
   * - Vls (na - g)
     -
     - none
     - 70.1, 54.6, 82.7 mV
   * - na
     -
     -
     - 262, 321, 207 mV
   * - OTA input stack margin at 0.9 V
     - at least 55 mV at slow_cold
     - 205, 100, 310 mV
     - 228, 112, 347 mV
   * - Output voltage
     - 0.45 to 0.60 V
     - 0.535, 0.567, 0.499 V
     - 0.539, 0.570, 0.499 V
   * - Drift at 0.9 V
     - at most 200 (100) ppm/C
     - 29.8, 40.6, 65.6 ppm/C
     - 49.1, 55.0, 71.8 ppm/C
   * - Drift at 0.8 V
     - at most 200 ppm/C
     - 28.0, 50.9, 63.4 ppm/C
     - 51.8, 63.4, 74.6 ppm/C
   * - Bow at 0.9 V (bow_uv_c2)
     -
     - -0.40, -0.42, -0.61 uV/C^2
     - -0.82, -0.79, -1.09 uV/C^2
   * - Line regulation, worst
     - at most 2 %/V
     - 0.381 %/V
     - 0.304 %/V
   * - Mismatch sigma over mean
     - at most 2 %
     - 0.91 %
     - 0.82 %
   * - Start-up of every mismatch sample
     - 0.45 to 0.60 V
     - 0.487 to 0.578 V
     - 0.487 to 0.577 V
   * - Supply rejection at 1 kHz
     - at least 30 dB
     - 59.1, 56.7, 56.1 dB
     - 62.2, 59.5, 58.4 dB
   * - Settling at 0.9 V
     - at most 50 us
     - 8.3, 22.2, 3.7 us
     - 12.7, 30.9, 6.2 us
   * - Supply current, typical
     - at most 8 uA
     - 6.10 uA
     - 6.18 uA
   * - Phase margin
     - at least 45 deg
     - 64.8, 67.0, 62.7 deg
     - 72.1, 74.0, 69.0 deg
   * - Loop crossover
     -
     - 720, 534, 866 kHz
     - 537, 403, 625 kHz
   * - Output dip in the droop bench
     - at most 2 %
     - 0.28, 0.43, 0.24 %
     - 0.76, 1.30, 0.56 %
   * - OTA gain at 1 kHz (ota bench)
     -
     -
     - 530, 391, 633
   * - Kick release share (kick bench)
     - 0.05 to 0.4
     -
     - 0.140, 0.071, 0.173

With M1 weakly inverted, V(R1) falls from 77 to 62 mV at 27 C and loses most of its rise above PTAT, so RS/R1 rises from 2 to 2.8 for the same slope, and the bow of the output about doubles. The narrower DTMOS brings the zero-slope output back to mid-window. The halved tail costs settling at slow_cold and most of the droop margin, because the first stage now supplies the Miller current with half the current. The start-up mismatch run settles in up to 38.5 us at slow_cold and 37.1 us at fast_hot, -40 C, 0.9 V, against 30.3 us before. The model's design constant RS/R1 moves from 2 to 2.8, while N = 8 and K = 1 stay.

1.7 First drawing of the level-shifted core
-------------------------------------------

The first drawing of the level-shifted core (layout/core.py on commit 2812daf) was clean in DRC and matched in LVS, but its wiring cost the loop phase margin and slowed the power-up. It placed the RLA and RLB array at the far end of the resistor row and ran nb on the outermost track of each PTAT row, so nb carried 116 fF of the core's 825 fF of wiring. With the core and OTA extracted and the start-up block as schematic, the phase margin was 59.9 and 56.7 deg at typical and fast_hot, against 72.1 and 69.0 deg on the schematic, and the power-up at slow_cold settled in 108 us, against 30.9 us. These figures come from ``signoff sim build/scratch.toml startup temp loop --corner typical,slow_cold,fast_hot --samples 0 -j 3``, with and without ``--schematic``, on commit 4155322, where build/scratch.toml is a copy of signoff/vref.toml whose start-up block has an empty layout key.

Plain ngspice runs of the loop deck that signoff wrote, with only the core extracted and the wiring capacitors of some nets deleted, gave the phase margins at typical in the table below.

.. list-table::
   :header-rows: 1

   * - Wiring deleted
     - Phase margin
   * - none
     - 60.6 deg
   * - nb
     - 70.1 deg
   * - na
     - 60.0 deg
   * - na and nb
     - 68.9 deg
   * - g
     - 61.4 deg
   * - vgp
     - 60.8 deg
   * - vcp
     - 61.8 deg
   * - every net
     - 70.4 deg

The core's gain is the difference of the responses at na and nb, so a pole on nb alone turns the phase of that difference, while wiring on na does not. The RLA and RLB array now sits at the riser end of the resistor row, and nb takes the track next to its rows in the PTAT array and the mirror, with a free track beyond it. The vcp sink moved from the right end of the array to the left, next to its riser, a free track separates the vgp and vcp buses of the mirror, and the risers are ordered so that vref, ns and ns1 lie between those of na, nb, g and vcp. nb now carries 64 fF and the core 782 fF (commit b09a36e, note 1.8).

1.8 Drawn level-shifted core
----------------------------

layout/core.py draws the core with the kit's cells in four bands, which are from the bottom the resistor arrays, the DTMOS, the PTAT pair and the mirror. Each row taps up in Metal2 to Metal3 buses in the channels above and below it, and buses of nets that leave a row meet Metal4 risers on the left, which carry the labels of the eight ports and of the probed nets ns1 and ns.

The resistor row holds RLA and RLB as 24 units of 0.5u/25u in the order A B A B ... A B B A ... B A, and then R1 and RS as 38 units of 1.2u/30u, with the ten R1 units spread among the RS units in the order S R S S S R and so on. Each array is mirrored about its own centre, so the centroids of RLA and RLB coincide exactly, as do those of R1 and RS, and each array ends in a dummy unit at both sides. The DTMOS is one 55 um finger on its side over its own n-well tie (note 1.4).

The PTAT array has three rows of fourteen 4u/4u fingers inside a ring of dummies. M1 and Ms form a cross of four fingers each in the centre, and the 32 fingers of the eight M2 units fill the rest, so M1, Ms and M2 share the array's centre. The two places left over at the ends of the middle row hold dummies. The array is shown below row by row from the top, with a for M1, s for Ms, b for M2, d for a dummy and a bar for a substrate tie.

::

    | d d d d d | d d d d d d | d d d d d |
    | d b b b b | b b a s b b | b b b b d |
    | d d b b b | b a s s a b | b b b d d |
    | d b b b b | b b s a b b | b b b b d |
    | d d d d d | d d d d d d | d d d d d |

The vcp sink, one 4u/4u finger, stands at the left end of the middle row. The mirror row holds nine places, each a 5u/4u leg unit with its 5u/1u cascode on its right, in the order 1 2 3 2 T 1 3 1 2, where T holds two well ties. Every place has the same pitch and orientation, so legs 1, 2 and 3 share one centroid, and so do their cascodes. A dummy cascode ends the row at both sides, and the cascode bias diode XPB follows on the right.

The table below gives the checks of ``signoff run signoff/core.toml --only drc,lvs,pex -j 3`` and ``python3 layout/rules.py build/layout/core.gds`` on commit b09a36e. The same configuration also checks the start-up layout, which does not have the port g yet, so its LVS and extraction fail there.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit deck
     - no violation
   * - LVS
     - 91 devices and 8 ports match, after parallel fingers and series units are merged
   * - Area (core.area_um2)
     - 14686 um2, 129.1 by 113.8 um
   * - Extracted wiring (core.wiring_fF)
     - 782 fF, of which g 185 fF, nb 64 fF, na 63 fF, vcp 33 fF and vgp 30 fF
   * - LU.b, worst distance to a substrate tie
     - 17.2 um (at most 20)
   * - Wide-metal spacing violations
     - 0
   * - Planted fault, one R1 unit left out
     - caught by LVS, which finds R1 at 270 um against 300 um

The table below sets the figures with the core and OTA extracted beside the schematic. Both columns come from ``signoff sim build/scratch.toml startup temp loop --corner typical,slow_cold,fast_hot --samples 0 -j 3`` on commit b09a36e, the schematic column with ``--schematic``, and the wiring from the extraction above and note 2.10. The start-up block is schematic in both columns. Triples are typical, slow_cold and fast_hot, and settling and drift are at 0.9 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Schematic
     - Core and OTA extracted
   * - Output voltage
     - 0.45 to 0.60 V
     - 0.539, 0.570, 0.499 V
     - 0.539, 0.570, 0.499 V
   * - Settling after a 10 us ramp
     - at most 50 us
     - 12.7, 30.9, 6.2 us
     - 15.0, 54.0, 6.3 us
   * - Drift at 0.9 V
     - at most 200 (100) ppm/C
     - 49.1, 55.0, 71.8 ppm/C
     - 49.1, not printed, 71.7 ppm/C
   * - Drift at 0.8 V
     - at most 200 ppm/C
     - 51.8, 63.4, 74.6 ppm/C
     - 51.8, 63.4, 74.6 ppm/C
   * - Phase margin
     - at least 45 deg
     - 72.1, 74.0, 69.0 deg
     - 64.9, not printed, 62.0 deg
   * - Loop crossover
     -
     - 537, 403, 625 kHz
     - 509, not printed, 591 kHz
   * - Supply current, typical
     - at most 8 uA
     - 6.18 uA
     - 6.18 uA
   * - Extracted wiring
     -
     - none
     - core 782 fF, OTA 355 fF

At slow_cold the temperature sweep at 0.9 V started at the zero-current point (2.4 nA in the core), and the loop bench's operating point settled at 0.018 uA, so neither printed its figure. Both are operating-point failures, because the extracted blocks have the live point. The same temperature deck swept from 85 C down to -40 C in plain ngspice stays on the live branch and gives 55.1 ppm/C, and the loop deck with added guesses for the OTA's inner nodes (x and y at 0.28 V, tail at 0.69 V, pb at 0.43 V and nb1 at 0.02 V, from the schematic's operating point) gives 68.0 deg at 386 kHz. The two benches need such guesses to run the extracted blocks at slow_cold.

The settling at slow_cold misses its limit with the core and OTA extracted. ``signoff sim build/scratch_core.toml startup loop --corner slow_cold,typical,fast_hot --samples 0 -j 3`` on commit 8a2e252 (layouts as on b09a36e), where scratch_core.toml also leaves the OTA's layout key empty, gives 35.9 us with only the core drawn, and the same run of scratch_ota.toml, which leaves the core's key empty, gives 43.5 us with only the OTA drawn. Plain ngspice runs of the power-up decks that these runs wrote, with the wiring capacitors of one net deleted, gave the settling times at slow_cold in the table below.

.. list-table::
   :header-rows: 1

   * - Block drawn
     - Wiring deleted
     - Settling
   * - core
     - none
     - 35.9 us
   * - core
     - nb
     - 32.5 us
   * - core
     - na
     - 36.0 us
   * - core
     - vgp
     - 32.4 us
   * - core
     - vcp
     - 36.5 us
   * - core
     - every net
     - 30.4 us
   * - OTA
     - none
     - 43.5 us
   * - OTA
     - x
     - 36.8 us
   * - OTA
     - y
     - 37.1 us
   * - OTA
     - tail
     - 40.1 us
   * - OTA
     - out
     - 43.4 us
   * - OTA
     - every net
     - 32.5 us

After the kick releases at slow_cold, the loop climbs from a state near zero current, and the climb slows with the wiring on nb and vgp in the core and on the first-stage nodes x and y of the OTA, whose tail now runs at half its former current. The OTA's x and y carry about what they carried before (note 2.8), and the kick's release share at slow_cold is 0.071 on the schematic, close to its floor of 0.05 (note 1.6). The settling row therefore needs more start-up margin than the drawn blocks leave.

1.9 Drawn core with the trim string and tap mux
-----------------------------------------------

layout/core.py draws the trim string and the tap mux as a fifth band at the bottom of the core, below the resistor row. The resistor row keeps its RLA and RLB array and now holds 24 RSb units and the ten R1 units, in the order S R S S S R S S R S S R S S S R S, mirrored about the centre, so the centroids of R1 and RSb coincide. Each array still ends in a dummy unit at both sides.

The 67 segments of the string stand in one row at the 2.1 um pitch of the resistor units, between two dummies, from rsb at the left to vtop at the right. Neighbouring segments are joined at alternate ends by Metal1, and each tap drops in Metal2 straight to the source of its fine switch below it. Under the string lie the vtop track and the eight fine select buses, the 64 fine switches at the tap pitch, one track shared by the eight group nodes, the vref and well tracks, an n-tap the length of the row, and the eight coarse switches, laid on their side under their groups. The 72 switches share one n-well, tied to vtop by that n-tap, and no part of a switch lies more than 6.2 um from it (LU.a allows 20 um).

The switch widths and lengths, their finger count and the well's net are constants at the head of the script, and the tap pitch widens by itself when a fine switch no longer fits under its tap. Each constant was changed together with a scratch copy of the trim cell, and every such core was clean in DRC and matched in LVS (``signoff run signoff/core.toml --only drc,lvs -j 3`` in a scratch worktree of commit 4809100). The table below gives the variants.

.. list-table::
   :header-rows: 1

   * - Variant
     - Area
   * - two fingers
     - 26158 um2
   * - four fingers
     - 39461 um2
   * - well on vdd
     - 21586 um2
   * - fine 5u/0.4u, coarse 10u/0.35u
     - 21810 um2

The 16 selects are labelled on their Metal3 buses, the fine ones at the left end and the coarse ones at the bottom edge under their switches, vtop, rsb and vref on their risers, and t32 on its Metal2 drop. The extracted netlist names the tap xtrim_t32 after the schematic, both with LVS matched and under the planted R1 fault, because t32 is a net inside the trim cell.

The table below gives the checks of ``signoff run signoff/core.toml --only drc,lvs,pex -j 3`` and ``python3 layout/rules.py build/layout/core.gds`` on commit 4809100. The wiring of each net counts its coupling capacitors in full.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit deck
     - no violation
   * - LVS
     - 226 devices and 24 ports match
   * - Area (core.area_um2)
     - 21648 um2, 154.7 by 140.0 um
   * - Extracted wiring (core.wiring_fF)
     - 1156 fF, of which g 185 fF, vtop 116 fF, nb 65 fF, na 63 fF, vcp 33 fF, vref 31 fF, vgp 30 fF, and 24 to 39 fF on each fine select
   * - LU.b, worst distance to a substrate tie
     - 17.2 um (at most 20)
   * - Wide-metal spacing violations
     - 0
   * - Planted fault, one R1 unit left out
     - caught by LVS, which finds R1 at 270 um against 300 um

The wiring of na, nb, g, vcp and vgp is that of note 1.8, within 0.5 fF. The string sets the width of the core, so the band adds 25.6 um to the width and 26.2 um to the height, and the area grows from 14686 to 21648 um2. The rows above the band end 32 um or more short of its right edge.

The table below sets the extracted core beside the schematic at code 0. The power-up figures come from ``signoff sim signoff/vref.toml startup --corner typical --samples 0`` and the drift from ``signoff sim signoff/vref.toml temp --samples 0 -j 3``, both on commit 4809100, with and without ``--schematic``. The extracted column has the core, OTA and start-up block drawn, and both columns simulate the trim decoder as the kit cells' SPICE. Triples are typical, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Schematic
     - Extracted
   * - Output voltage, typical
     - 0.45 to 0.60 V
     - 0.53874 V
     - 0.53873 V
   * - Settling after a 10 us ramp, typical, 1.2 V and 0.9 V
     - at most 50 us
     - 9.73, 11.9 us
     - 9.95, 12.1 us
   * - Supply current, typical
     - at most 8 uA
     - 6.312 uA
     - 6.312 uA
   * - Drift at 0.9 V
     - at most 200 (100) ppm/C
     - 49.8, 57.9, 73.6 ppm/C
     - 49.8, 57.9, 73.7 ppm/C
   * - Drift at 0.8 V
     - at most 200 ppm/C
     - 58.3, 74.5, 78.4 ppm/C
     - 58.3, 74.5, 78.5 ppm/C

The extracted runs took 1 min 31 s for the power-up bench and 11 min 40 s for the temperature bench, which took 54 s on the schematic.

1.10 Source bar on the drain strips
-----------------------------------

The first drawing of the switches (commit a9fe4d8) joined the source strips of a switch by a Metal1 bar at the end of the diffusion. With one finger, as drawn, it was clean, but a core with two fingers a switch, tried in a scratch copy, failed DRC with 72 M1.b violations, one a switch, and LVS found vref shorted to string taps and to switch terminals. The bar lay where the drain strips end, so it touched each of them. The source and drain bars now stand 0.2 um beyond the strip ends, reached by the strips of their own net, and the gate bar moves out by as much (commit 4809100). Two and four fingers then draw clean and match (note 1.9).

1.11 Drawn core with 4.5 um trim segments
-----------------------------------------

layout/core.py draws the trim string of the trim cell, 64 segments of 1.2u/4.5u, at the 2.1 um pitch of note 1.9, with a dummy at both ends and no fixed segments. Tap 0 is rsb, so the fine switch of tap 0 stands under the gap between the left dummy and the first segment, joined to the top of that segment by a Metal1 stub that stops short of the dummy. The switches, buses and n-well keep their places under the taps, so the band is 1.3 um taller and, with three segments fewer, 6.3 um narrower than in note 1.9.

The resistor row holds the 23 RSb units and the ten R1 units in 33 places between two dummies. One RSb unit stands in the centre, and the order on each side is mirrored about it, so the centroids of R1 and RSb coincide on the centre unit. The row is shown below from left to right, with r for R1, s for RSb, d for a dummy and the centre unit in brackets.

::

    d s s r s s r s s r s s r s s r s [s] s r s s r s s r s s r s s r s s d

An odd RSb chain ends at the bottom of the row, so ns takes the outermost track of the channel below the row, in place of its track above it (note 1.12). t32 is now a net of the core, and the extracted netlist names it t32, so benches probe it as xcore.t32. It keeps its Metal2 label, and every other label is placed as in note 1.9.

The table below gives the checks of ``signoff run signoff/core.toml --only drc,lvs,pex -j 3`` and ``python3 layout/rules.py build/layout/core.gds`` on commit 3fbb797. The wiring of each net counts its coupling capacitors in full. The two planted faults were checked with the same command in a scratch worktree of commit 108f528, whose layout script is the same.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit deck
     - no violation
   * - LVS
     - 222 devices and 24 ports match
   * - Area (core.area_um2)
     - 20959 um2, 148.4 by 141.3 um
   * - Extracted wiring (core.wiring_fF)
     - 1171 fF, of which g 185 fF, vtop 115 fF, ns1 69 fF, nb 65 fF, na 63 fF, vcp 33 fF, vref 30 fF, vgp 30 fF, ns 30 fF, and 24 to 39 fF on each fine select
   * - LU.b, worst distance to a substrate tie
     - 17.2 um (at most 20)
   * - Wide-metal spacing violations
     - 0
   * - Planted fault, one R1 unit left out
     - caught by LVS, which finds R1 at 270 um against 300 um
   * - Planted fault, two RSb units shorted
     - LVS matches, because the fault shorts the schematic and the layout alike

The wiring of g, nb, na, vcp and vgp is that of note 1.9 within its rounding.

The table below gives the power-up bench with the core, OTA and start-up block extracted, from ``signoff sim signoff/vref.toml startup --corner typical --samples 0`` on commit 3fbb797. The trim decoder is simulated as the kit cells' SPICE, and signoff therefore marks the rows "met on the schematic".

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - 1.2 V
     - 0.9 V
   * - Output voltage
     - 0.45 to 0.60 V
     - 0.53891 V
     - 0.53861 V
   * - Settling after a 10 us ramp
     - at most 50 us
     - 9.95 us
     - 12.24 us
   * - Supply current
     - at most 8 uA
     - 6.312 uA
     - 6.076 uA

1.12 ns end below the resistor row
----------------------------------

The first run of the redrawn script stopped before writing the layout, because the ns end of the RSb chain had no track. The chain turns at alternate ends, so with 23 units it ends at the bottom of the row, and only the channel above the row held ns. The ns track moved to the outermost place of the channel below the row, which keeps the row's height.

1.13 vtop tapped on the t63 joint
---------------------------------

The first drawing with 64 segments was clean in DRC, but LVS found vtop joined to t63 and the top end of the last segment open. vtop was still tapped at the bottom of the last segment, where the t63 joint now lies. The vtop tap now takes the end of the last segment that its joint leaves free.

2 OTA
=====

2.1 Miller capacitor too large
------------------------------

A 6 pF Miller capacitor gave a gain of only 225 at 1 kHz with unity gain at 235 kHz, because the gain at 1 kHz is the unity-gain frequency over 1 kHz. The capacitor was cut to 2.2 pF, which gives about 970 at 1 kHz and a loop phase margin above 62 deg at every corner.

2.2 Wide single-finger input devices
------------------------------------

A 40u/2u input device drawn as one finger needed a VSG of 0.51 V at ss, -40 C, against 0.40 V with four 10u fingers. The input pair keeps fingers of 10 um.

2.3 Supply droop without a boost
--------------------------------

With 2.2 pF and no boost the dip of vref in the droop bench was 3.5, 4.7 and 3.0 % at typical, slow_cold and fast_hot. The first stage had to source the Miller current through an input error, while its tail current sank with na. A capacitor from the bias diode to vss made the dip worse (4.7 to 6.2 % at slow_cold), because it cut the tail current too. The fix is a cap_cmim equal to the Miller capacitor from vdd to the mirror diode node, which cuts the dip to 0.43 % at worst.

2.4 OTA bench opened at the inputs only
---------------------------------------

The first OTA bench broke only the two inputs for AC and left the bias port on na. It read 59 dB at DC with a distorted curve, because na carries the whole loop signal. The bench now holds the bias port at its DC point through a large inductor, with a large capacitor to ground.

2.5 Mirror load of single fingers
---------------------------------

XNL1 and XNL2 were single 4u/4u fingers, and two single fingers cannot share a centroid. Each is now w=4u with ng=2, two 2u/4u fingers drawn in the order 1 2 2 1 between dummies. ``signoff sim signoff/ota.toml ota_gain --schematic`` gave a gain at 1 kHz of 978.9, 983.7 and 807.8 with one finger and 978.2, 982.9 and 809.1 with two, at typical, slow_cold and fast_hot.

2.6 First drawing refused by DRC
--------------------------------

``signoff run signoff/ota.toml --only drc,lvs,pex`` found two rules broken in the first drawing. M4.d (Metal4 area at least 0.144 um2) flagged the 0.3 um square Metal4 pads of the via stacks that lead down from the capacitor plates, and these pads are now 0.3 by 0.5 um. LU.a (P+ active in an n-well at most 20 um from a well tie) flagged the bias diode, which sat 23 um from the ties in the middle of a PMOS row of seven fingers with a dummy at each end. The dummies were dropped, and the row reads L T B T L.

2.7 First floor plan
--------------------

The first floor plan stacked the NMOS row, both pair rows and the PMOS bias row above the capacitors, each row with channels of its own, and signoff measured 10744 um2. The lower pair row now shares its channels with the NMOS devices and the upper one with the PMOS bias devices, which gives 9020 um2. The extracted wiring rose from 293 to 334 fF because the shared buses are longer, and the phase margin at fast_hot fell from 58.4 to 58.1 deg (``signoff sim signoff/vref.toml loop``, extracted core and OTA).

2.8 Drawn OTA
-------------

layout/ota.py draws the OTA with the kit's cells. The bottom row holds RZ as eight straight 25 um rppd units in series, then XCC and XCF as 38 x 38 um cap_cmim. Each capacitor is tapped by a Metal5 tab on its bottom plate and by a TopMetal1 tab that drops onto a Metal5 island 0.6 um clear of the wide bottom plate. The input pair fills two rows, A B B A over B A A B with a dummy at each end, in one n-well tied to the tail. Beside the lower pair row lie the NMOS devices (the mirror load 1 2 2 1 between dummies, the bias stack, the second stage and the clamp) with substrate ties at both ends and between the groups. Beside the upper pair row lie the PMOS bias devices in the vdd well. Each row taps up in Metal2 to Metal3 buses in the channels above and below it, and buses of nets that leave a row meet Metal4 risers on the left, which carry the port labels. The wire loads left cells/ota.spice once the extracted OTA was simulated.

The table below gives the checks of ``signoff run signoff/ota.toml`` and ``python3 layout/rules.py build/layout/ota.gds`` on commit d9e5858.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit deck
     - no violation
   * - LVS
     - 14 devices and 7 ports match, after parallel fingers and series units are merged
   * - Area (ota.area_um2)
     - 9020 um2
   * - Extracted wiring (ota.wiring_fF)
     - 334 fF, of which x 60 fF, y 70 fF, out 71 fF and cz 12 fF
   * - LU.b, worst distance to a substrate tie
     - 17.6 um (at most 20)
   * - Wide-metal spacing violations
     - 0
   * - Gain at 1 kHz, extracted OTA alone (ota_gain)
     - 973, 978 and 806 at typical, slow_cold and fast_hot (at least 200)
   * - Planted fault, one upper-row XPA finger drawn as XPC
     - caught by LVS

The table below sets the worst figure of each reference row with the extracted OTA beside the one with the schematic OTA and its estimated wire loads. Both columns have the core extracted and the start-up block as schematic. The schematic column is ``signoff run signoff/vref.toml`` on commit 5ba2f68, and the extracted column the same command on commit d9e5858, which ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic OTA
     - Extracted OTA
   * - Output voltage, every corner
     - 0.499 to 0.566 V
     - 0.499 to 0.567 V
   * - Temperature drift, 0.9 V
     - 64.3 ppm/C
     - 65.7 ppm/C
   * - Line regulation
     - 0.388 %/V
     - 0.380 %/V
   * - Mismatch sigma over mean
     - 0.78 %
     - 0.79 %
   * - Start-up of every mismatch sample
     - 0.486 to 0.576 V
     - 0.485 to 0.575 V
   * - Supply rejection at 1 kHz
     - 55.9 dB
     - 56.1 dB
   * - Settling after a 10 us ramp to 0.9 V
     - 25.0 us
     - 26.2 us
   * - Supply current, typical
     - 6.08 uA
     - 6.10 uA
   * - OTA loop phase margin
     - 59.1 deg
     - 58.1 deg
   * - Model against transistors
     - 0.74 mV
     - 0.73 mV
   * - Output dip in the droop bench
     - 0.44 %
     - 0.48 %

The 334 fF of extracted wiring replaces 60 fF of estimated wire loads, and it costs 1.0 deg of phase margin and 1.2 us of settling at the worst corner. The small shifts of the DC rows come from the netlist itself, because the mirror load now has two fingers a side and each finger of the extracted OTA takes its own mismatch draw.

2.9 Operating points of the AC benches with the extracted blocks
-----------------------------------------------------------------

The ota, loop and psrr benches take their operating point from a DC solution of a self-biased loop, which has more than one. With all three blocks extracted, the ota bench at the ss_cold_bcs_0v9 crossing settled at a high-current point (0.42 V across R1) where the OTA has no headroom, and under mismatch at slow_cold the loop bench settled at the zero-current point in samples 4, 5 and 6, the psrr bench in sample 2, and the loop bench in sample 23 at a live point whose return ratio showed positive feedback at DC (``signoff sim runs/crossings.toml ota`` on commit f8e84b9, ``signoff sim signoff/vref.toml loop --samples 30`` on commit 2760f9d). The schematic blocks had reached the live point in all of these runs, and the power-up transients of the same samples started and settled. The three benches now start from guesses near the live point (vcp 0.6 V and vgp 0.5 V below vdd, na and nb at 0.3 V, and in the loop and psrr benches vref at 0.55 V and 80 mV across R1). Every run then reached the live point, and the loop and psrr figures of the sign-off corners did not move in their first three digits (runs/crossings.md and runs/mismatch-loop-psrr.md).

2.10 Bias stack and tail for the level-shifted core
---------------------------------------------------

XNB1 and XNB2 are now four 4u/4u fingers each, and the tail XPT one 5u/4u finger. Six more 4u/4u fingers would have lengthened the lower pair row by about 35 um, past the capacitors, so the eight bias fingers moved to the upper pair row, to the right of the PMOS bias group, as the four XNB1 fingers and then the four XNB2 fingers with a substrate tie at both ends and between the groups. Every tap of the stack leaves upwards, because the upper row has no channel below. The PMOS bias group now reads L T B L. The input pair, the mirror load, the second stage and the passives are drawn as before.

The table below gives the checks of ``signoff run signoff/ota.toml --only drc,lvs,pex -j 3`` and ``python3 layout/rules.py build/layout/ota.gds`` on commit b09a36e, where the OTA is drawn as on commit 95fa4bb.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit deck
     - no violation
   * - LVS
     - 14 devices and 7 ports match, after parallel fingers and series units are merged
   * - Area (ota.area_um2)
     - 10195 um2, 119.5 by 85.3 um (9020 um2 before)
   * - Extracted wiring (ota.wiring_fF)
     - 355 fF, of which out 73 fF, y 70 fF, x 57 fF, tail 44 fF and bias 44 fF
   * - LU.b, worst distance to a substrate tie
     - 17.6 um (at most 20)
   * - Wide-metal spacing violations
     - 0
   * - Planted fault, one upper-row XPA finger drawn as XPC
     - caught by LVS, which finds XPA at 30 um and XPC at 50 um against 40 um each

With only the OTA drawn (build/scratch_ota.toml, note 1.8, on commit 8a2e252), the loop gave a phase margin of 71.3 and 68.4 deg at typical and fast_hot (72.1 and 69.0 deg on the schematic) and settling at slow_cold of 43.5 us (30.9 us on the schematic). Its loop bench at slow_cold settled at the zero-current point (note 1.8).

2.11 ota bench at the cold crossings
------------------------------------

The ota bench closes the loop at DC through inductors, so its operating point has more than one solution. With the level-shifted core and every block extracted it settled at a wrong one at the crossings ss -40 C 0.9 V bcs, sf -40 C 0.9 V and fs -40 C 0.9 V (a_1khz 0.011, 0.22 and 1.22), while the loop bench gave 61.2, 64.1 and 64.2 deg there and the ota_gain bench 680, 646 and 652 at 1 kHz (``signoff sim runs/crossings.toml startup temp loop ota enable droop dip ota_gain kick -j 4`` on commit 52cb626). The bench's guesses (design notes, section 2.9) were set for the diode-connected pair; they were not set again for the level-shifted pair, and the bench stands in signoff/pending as ota_bench_cold_crossings. At the three sign-off corners it is not judged by any row.


3 Start-up
==========

3.1 Kick strong enough to hold the loop
---------------------------------------

A load on na also carries the kick current, so the kick only releases once the mirror current exceeds the kick over the load ratio less one. A strong kick can therefore lock the loop with the kick on. The kick is limited to 0.3 to 1 uA by two long PMOS in series.

3.2 Release instant taken against the final supply
--------------------------------------------------

The release was first taken where the kick gate crossed half of the final vdd. The kick gate follows vdd during the ramp, so this placed the release too late. The release is now taken against half of the instantaneous vdd.

3.3 Output left floating in power-down
--------------------------------------

With en low, the output leg is off and the 10 pF load drains only through RS and the DTMOS, whose current falls off exponentially with its source voltage. The enable bench read vref at 165, 287 and 65 mV at typical, slow_cold and fast_hot, averaged over 1.0 to 1.1 ms after en fell (``signoff sim signoff/vref.toml enable``, extracted core, commit 84ccbc8 with the vref_off_mv figure added). The model, which holds vref at 0 V while en is low, did not describe that. An NMOS switch on enb now pulls vref to vss. A 1u/2u lv NMOS in that place leaked about 3 nA at fast_hot into the 300 kOhm output and lowered vref by 1.0 mV, and a plain ngspice operating point at ff and 85 C gave 6 nA for 1u/2u and 1.9 to 3.8 nA for shorter, narrower or stacked lv devices. The switch is a 0.6u/1u sg13_hv_nmos, which leaks 0.9 pA there and still sinks 1 uA with 50 mV across it at ss and -40 C. vref with en low is now under 0.01 mV at every corner, and vref at fast_hot is back at 0.49883 V. Re-enabling now starts from 0 V, which lengthens settle_on_us from 10.8 to 12.5 us at typical and from 14.9 to 19.2 us at slow_cold.

3.4 Thick-oxide output pull-down
--------------------------------

The sg13_hv_nmos pull-down of note 3.3 left a thick-oxide device in a circuit that the specification restricts to sg13_lv devices. The lv devices tried there leaked 1.9 to 6 nA, because long channels have the lowest thresholds in this kit and only channels near the minimum length raise it. Plain ngspice operating points at ff and 85 C, with 0.57 V across each candidate and its gate at vss, gave the off currents in the table below.

.. list-table::
   :header-rows: 1

   * - Pull-down
     - Off current
   * - one 1u/2u
     - 6.3 nA
   * - one 0.6u/1u sg13_hv_nmos (note 3.3)
     - 0.88 pA
   * - three 0.3u/4u in series
     - 0.65 nA
   * - three 0.3u/1u in series
     - 1.1 nA
   * - three 0.3u/10u in series
     - 0.36 nA
   * - three 0.3u/0.5u in series
     - 0.98 nA
   * - three 0.3u/0.25u in series
     - 0.42 nA
   * - two 0.3u/0.13u in series
     - 0.11 nA
   * - three 0.3u/0.13u in series (kept)
     - 0.069 nA

The pull-down is now three 0.3u/0.13u lv NMOS in series on enb. Its shift of vref was measured by the pulldown bench, which powers two equal references from one supply and adds a second, identical off stack with its gate at vss to the output of one of them. The output difference is then the shift of one stack, with the loop, RS and the DTMOS all in place, and the current in the added stack divided into that difference gives the output resistance as a check. A probe of the off current alone would need that resistance from elsewhere. ``signoff sim signoff/vref.toml pulldown --corner fast_hot --samples 0`` (extracted core and start-up block, OTA schematic) printed a shift of 11.4 uV for 68.0 pA, an output resistance of 168 kOhm, against the limit of 0.1 mV. The enable bench now prints off_us, the time from en's fall to vref below 10 mV, which was 1.01, 1.75 and 0.98 us at typical, slow_cold and fast_hot against the limit of 1 ms, with vref at most 0.0043 mV after 1 ms low (``signoff sim signoff/vref.toml enable --corner CORNER --samples 0``, same netlists). The stack's mismatch was not simulated, because the two references of the bench would draw their own mismatch and their difference would hide the shift. Its threshold sigma is about 20 mV a device, so a sample three sigma out could leak several times more.

3.5 Kick bench with a fixed feed into na
----------------------------------------

The first kick bench fed na's copy of M1 with a fixed 1 uA and took the release against the sense current at the end of the vgp step. It printed a release ratio of 1.31, 1.08 and 1.39 at typical, slow_cold and fast_hot (``signoff sim signoff/startup.toml kick``, extracted block). The sense current is held by the sense load once the kick has released (0.06 to 0.08 uA), so it is no measure of the operating current, and a fixed feed keeps the load's capacity fixed where the core's mirror raises it with vgp. The bench now feeds na from a cascoded copy of one mirror leg on vgp and vcp, and the release is the leg current where the kick falls to half its first value, as a share of the leg current at the operating vgp. It prints 0.149, 0.062 and 0.205, close to the kick over five times the unit current (0.16, 0.07 and 0.19) that the load ratio predicts.

3.6 Drawn start-up block
------------------------

The first drawing folded the sense resistor into four 25 um rppd units, and the resistor column set the height of the block at 2903 um2. Eight 12.5 um units beside the hold capacitor bring it to 2383 um2 (``signoff run signoff/startup.toml``). The schematic carries the same eight units, so the sense resistance is 51.9 kOhm. XSG's gate is 0.5 um long, so its gate wire would pass within 0.14 um of a source or drain wire on Metal2. Its source and drain therefore leave the row downwards and its gate upwards.

3.7 Release on a ratio alone
----------------------------

The kick released once the sense leg carried more than its load, a copy of M1 that also carries the kick, which is a ratio that holds at any current. At slow_cold, -40 C and 0.9 V the kick released 0.5 us before the end of the ramp on the ramp's own capacitive currents, and the core then crept from about 30 nA with vref near 0.1 V until 22 us. Over 30 mismatch samples the settling spanned 18.6 to 27.6 us at slow_cold, -40 C and 0.9 V (``signoff sim signoff/vref.toml startup --schematic --corner slow_cold,fast_hot --samples 30 --at temp=-40,85 --at vdd=0.9 --seed 1 -j 3`` on commit 20d0e4a). The kick now stays on until the sense leg has taken over and vref has passed an arming level, which only a charged output reaches. XD, a long NMOS on vref, sets the level against a small mirror copy, and a second copy doubles that current while the kick is on for hysteresis. While the kick is on, two long NMOS pull vgp down with 0.3 to 0.7 uA. The output pull-down stack is driven by idle, the inverted sense node, so it also empties the output whenever the sense leg carries no current, as after a supply dip. The same run then settled in 10.8 to 11.4 us at slow_cold (Runs of the level-armed start-up release, section 2).

3.8 Strong vgp pull-down and a high arming level
------------------------------------------------

The first cut sensed vref with a 0.3u/16u XD against mirror copies of 0.3u/4u and 0.6u/4u, and pulled vgp down through one 0.15u/10u NMOS, which sinks 1.1 uA at ss and -40 C. At slow_cold the level sat near 0.45 V, and the pull-down held the core at 1.9 uA against the OTA. At the release the OTA lifted vgp from 0.38 to 0.53 V within 0.5 us, the core fell to about 10 nA, where the OTA's own bias is too weak to pull vgp back, and vref sagged from 0.47 V to 0.37 V over 40 us without reaching the re-arm level (plain ngspice, slow_cold). The pull-down is now two 0.15u/20u devices in series, the two mirror copies are equal 0.3u/8u devices and XD is 1u/16u. The level then lies at 0.26 to 0.34 V in the kick bench, and the core settles in 11.0 us at slow_cold.

3.9 Release ratio of the kick bench
-----------------------------------

With the new block the kick bench's release ratio read 0.186, 0.222 and 0.240 at slow_cold, typical and fast_hot (plain ngspice). The vgp pull-down acts on the bench's 200 kOhm drive and raises the leg current while the kick is on, and the release now also waits for vref to return behind its 200 kOhm source after the output pull-down has let go. The figure therefore no longer measured the sense leg. The bench now takes the leg current where idle falls (sense_ratio), and it sweeps vref down and up again to read the level at which the kick re-arms and releases. Row kick_release became kick_sense with the same limits, and rows on the arming level and its hysteresis were added.

3.10 Time step lost at the kick's switching
-------------------------------------------

With the second vgp pull-down device gated by en, sample 9 of the kick bench at slow_cold stopped with "Timestep too small" at node en, at the instant the kick switched (``signoff sim signoff/startup.toml kick --schematic`` on commit 01119e8). With 50 fF on en, as the startup bench gives it, sample 28 at fast_hot stopped in the same way. Both pull-down devices are now gated by the kick state, which a NOR of sn and enb holds low in power-down, and en keeps its 50 fF. All 63 runs of the bench then completed.

3.11 Sense-leg cascode drawn at the leg's length
------------------------------------------------

The first drawing of the level-armed block joined every pair of series devices with one helper, which gave both devices the first one's length. LVS found XS2 at 5u/4u against 5u/1u in the schematic (``signoff run signoff/startup.toml --only drc,lvs,pex -j 2``, drawing not committed). The helper now takes a length for each device.

3.12 Arming node spread over the block
--------------------------------------

The next drawing passed DRC and LVS with XD beside the hold capacitor and the other devices on under in two rows far above it, so under carried 47 fF of extracted wiring. When en rises, under is charged by a few nA from XH0 to XH2 and must rise before idle falls. At slow_cold under had reached only 0.16 V when idle fell, so the kick released with vref at 8 mV and the core stayed at 0.9 nA (``signoff sim build/scratch.toml enable --corner slow_cold --samples 0``, start-up block extracted, core and OTA schematic, drawing not committed). XD, XGN2, XGP2 and XH0 to XH2 now sit at the left ends of the two logic rows, next to the riser of under, which carries 7.4 fF. In plain ngspice copies of the enable deck at slow_cold, under rises through 0.45 V 3.17 us after en on the schematic and 3.70 us after en with the block drawn on commit acb977d, and idle falls 4.48 and 4.80 us after en. The drawn block keeps 1.1 us of the 1.3 us margin of the schematic.

3.13 Drawn level-armed start-up block
-------------------------------------

layout/startup.py draws the block in five rows with the kit's cells, each row tapped up in Metal2 to Metal3 buses in the channels above and below it. The bottom row holds the sense resistor as eight straight 12.5 um rppd units, the 12 x 12 um cap_cmim XCS and the sense load, three 4u/4u fingers side by side in series between substrate ties. The second row holds XV2 and XV1 as single 20 um fingers with a substrate tie between them. The first PMOS row holds the sense leg, drawn as one mirror unit with its cascode, the kick devices and the enable switches. The NMOS logic row holds XD, the NMOS of the sn and kick gates, the output pull-down stack and the inverters of en and idle, and the PMOS logic row above it holds the two arming-level copies side by side with XH2 and the PMOS of the three gates. Buses of nets that leave their row meet Metal4 risers on the left, which carry the labels of the ports and of the inner nets that benches probe (sense, sl, sn, idle) as well as under and kick.

The table below gives the checks of ``signoff run signoff/startup.toml --only drc,lvs,pex -j 2`` and ``python3 layout/rules.py build/layout/startup.gds`` on commit acb977d.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit deck
     - no violation
   * - LVS
     - 41 devices and 9 ports match
   * - Area (startup.area_um2)
     - 4507 um2 (68.0 x 66.3 um)
   * - Extracted wiring (startup.wiring_fF)
     - 230 fF in all, with 39 fF on sense, 36 fF on sn, 34 fF on vgp, 30 fF on idle and 7.4 fF on under
   * - LU.b, worst distance to a substrate tie
     - 11.6 um (at most 20)
   * - Wide-metal spacing violations
     - 0
   * - Planted fault, one sense-load unit left out
     - caught by LVS
   * - Planted fault, kick gates on vss in both views
     - vref_typical missed, 0.649 V at typical

The planted faults were run on a scratch copy of commit acb977d with each patch applied, the first by ``make layout`` and ``signoff run signoff/startup.toml --only lvs -j 2``, the second by ``make layout`` and ``signoff sim build/scratch.toml startup --corner typical --samples 0`` with the configuration described below.

The table below sets the extracted block beside its schematic. Both columns have the core and the OTA as schematic, from ``signoff sim build/scratch.toml startup dip enable pulldown --corner typical,slow_cold,fast_hot --samples 0 -j 2`` with and without ``--schematic``, where build/scratch.toml is signoff/vref.toml with the layout keys of the core and the OTA removed, and from ``signoff sim signoff/startup.toml kick --corner typical,slow_cold,fast_hot --samples 0 -j 2`` with and without ``--schematic``, all on commit acb977d. Triples are typical, slow_cold and fast_hot, and the settling row is taken at 0.9 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic block
     - Extracted block
   * - Output voltage (startup)
     - 0.5386, 0.5705, 0.4987 V
     - 0.5386, 0.5705, 0.4987 V
   * - Settling at 0.9 V (startup)
     - 9.91, 13.32, 5.91 us
     - 9.88, 13.31, 5.91 us
   * - Supply current at the corner's supply (startup)
     - 6.20, 4.17, 8.36 uA
     - 6.20, 4.17, 8.36 uA
   * - vref at the kick's release (startup)
     - 0.280, 0.323, 0.223 V
     - 0.290, 0.331, 0.232 V
   * - Restart after the dip (dip)
     - 11.8, 14.3, 11.1 us
     - 11.8, 14.4, 7.5 us
   * - Off time after en falls (enable)
     - 0.98, 1.73, 0.95 us
     - 1.00, 1.77, 0.96 us
   * - Settling after en rises (enable)
     - 16.2, 24.7, 13.5 us
     - 16.2, 24.9, 13.4 us
   * - Output shift of one off pull-down stack (pulldown)
     - 0.15, 0.002, 13.2 uV
     - 0.15, 0.002, 13.2 uV
   * - Sense take-over share (kick, row kick_sense)
     - 0.182, 0.117, 0.213
     - 0.194, 0.128, 0.222
   * - Arming level (kick, row kick_arm)
     - 0.306, 0.335, 0.255 V
     - 0.307, 0.337, 0.257 V
   * - Hysteresis (kick, row kick_hysteresis)
     - 122, 73, 140 mV
     - 127, 78, 144 mV

The extracted wiring delays the release logic a little, so the kick releases about 9 mV later in vref and the sense take-over share rises by about 0.01. The restart after the dip at fast_hot differs by 3.6 us only because vref dips to 0.4936 V on the schematic and 0.4938 V extracted near 321 us, either side of the 1 % band at 0.4937 V. The two traces differ by at most 0.35 mV after the supply returns.

3.14 Near-zero state and the arming race
----------------------------------------

With all three blocks extracted, DC runs that fell back to a transient operating point found a state at typical and -40 C in which the core carried about 5 nA and vref sat at 0.28 V, held by the DTMOS alone. The sense leg compared with its load, both near zero, still read as running, and XD, whose pull-up copies the mirror, read vref as above the level, so the kick stayed off for the whole millisecond of the run. A power-up transient never entered that state, but nothing in the block led out of it. Five 0.15u/50u NMOS in series, with their gates on en, now sink a fixed 55 to 95 nA from the sense node, so the sense leg reads as running only above about a fifth of the unit current. In the same DC run the core then settled at 0.535 V. A first version with fixed pull-ups on under and the offset gates on vdd doubled the power-down current at fast_hot (0.19 to 0.39 uA) by gate tunnelling, so the offset gates moved to en and the pull-ups stayed copies of the mirror.

The copies charge under only once the core runs, and in the enable bench at slow_cold under crossed 0.45 V only 1.1 us before idle fell (plain ngspice on the extracted block, design note 3.13). XHP, a PMOS on en, now holds under at vdd while en is low, so the level is armed when en rises. The kick bench's sense take-over share rose from 0.18, 0.12 and 0.21 to 0.33, 0.24 and 0.27 at typical, slow_cold and fast_hot with the offset (``signoff sim signoff/startup.toml kick --schematic``, limit 0.05 to 0.4).

3.15 Drawn start-up block with the sense offset
-----------------------------------------------

The five 0.15u/50u offset fingers XSF1 to XSF5 lie in a row of their own under the resistor row. They are stacked at a pitch of 1.2 um with XSF1 on top, and each is joined to the one above it at alternate ends on Metal1. A Metal1 strap joins their gate pads across the fingers, and a substrate tie strip runs under the whole stack, because ties at its ends alone would leave the middle of a finger 25 um from a tie. The row's channel carries sense, en and vss to their risers. XHP follows XH2 at the left end of the PMOS logic row, so the bus of under grows by 1.5 um, and en gets a track above that row. The other rows are drawn as in note 3.13. The first drawing passed DRC and LVS.

The table below gives the checks of ``signoff run signoff/startup.toml --only drc,lvs,pex -j 3`` and ``python3 layout/rules.py build/layout/startup.gds`` on commit 0468175.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit deck
     - no violation
   * - LVS
     - 47 devices and 9 ports match
   * - Area (startup.area_um2)
     - 5006 um2 (68.0 x 73.6 um), against 4507 um2 in note 3.13
   * - Extracted wiring (startup.wiring_fF)
     - 277 fF in all, with 122 fF on vss, 70 fF on en, 42 fF on sense and 7.6 fF on under
   * - LU.b, worst distance to a substrate tie
     - 11.6 um (at most 20)
   * - Wide-metal spacing violations
     - 0
   * - Planted fault, one sense-load unit left out
     - caught by LVS, 21 NMOS in the layout against 22 in the schematic
   * - Planted fault, kick gates on vss in both views
     - vref_typical missed, 0.649 V at typical

The planted faults were run on a scratch copy of commit ab25955 with each patch applied, the first by ``make layout`` and ``signoff run signoff/startup.toml --only lvs -j 3``, the second by ``make layout`` and ``signoff sim signoff/vref.toml startup --corner typical --samples 0`` with all three blocks extracted. The kick fault's patch was regenerated for the new floor plan.

en carries 70 fF of wiring, against 24 fF in the drawing of note 3.13, and 37 fF of it is to vss. Magic, run on the offset row alone, gives about 27 fF to the substrate on the fingers' gates and strap. The PCell draws the poly of a 0.15 um wide finger 0.51 um wide.

The table below sets all three blocks extracted beside all three schematic blocks. Both columns come from ``signoff sim signoff/vref.toml startup enable dip droop --samples 0 -j 3`` and ``signoff sim signoff/startup.toml kick --samples 0 -j 3``, with and without ``--schematic``, on commit ab25955. Triples are typical, slow_cold and fast_hot, and the settling row is taken at 0.9 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic blocks
     - Extracted blocks
   * - Output voltage (startup)
     - 0.5386, 0.5705, 0.4987 V
     - 0.5386, 0.5705, 0.4987 V
   * - Settling at 0.9 V (startup)
     - 9.90, 13.33, 5.91 us
     - 10.11, 13.73, 5.99 us
   * - Supply current at the corner's supply (startup)
     - 6.31, 4.23, 8.53 uA
     - 6.31, 4.23, 8.53 uA
   * - vref at the kick's release (startup)
     - 0.281, 0.323, 0.224 V
     - 0.290, 0.331, 0.234 V
   * - Output dip, supply falling 1.32 to 0.9 V (droop)
     - 0.75, 1.28, 0.56 %
     - 0.85, 1.44, 0.64 %
   * - Restart after the dip (dip)
     - 11.8, 14.2, 11.1 us
     - 11.9, 16.2, 11.2 us
   * - Off time after en falls (enable)
     - 0.99, 1.73 us, stopped
     - 1.01, 1.79, 0.97 us
   * - Supply current with en low, 1.0 to 1.1 ms (enable)
     - 0.0095, 0.0002 uA, stopped
     - 0.0094, 0.0002, 0.188 uA
   * - Settling after en rises (enable)
     - 16.4, 25.1 us, stopped
     - 16.7, 25.5, 13.6 us
   * - Sense take-over share (kick, row kick_sense)
     - 0.332, 0.241, 0.266
     - stopped, 0.254, stopped
   * - Arming level (kick, row kick_arm)
     - 0.306, 0.335, 0.256 V
     - stopped, 0.337 V, stopped
   * - Hysteresis (kick, row kick_hysteresis)
     - 123, 73, 140 mV
     - stopped, 78 mV, stopped

The droop bench completed at every corner in both columns. The schematic enable bench at fast_hot stopped with "Timestep too small" at node vdd at 1.2003 ms, while en rises. The extracted kick bench stopped in the same way at node en, at 78.2 us at typical and 65.7 us at fast_hot, so its three rows were not measured there.

Both kick stops fall in a stretch in which the kick releases and restarts many times, and the schematic block does the same. In plain ngspice runs of the decks that signoff wrote, the schematic kick bench releases the kick 23 times from 68.7 to 87.9 us at typical, 5 times from 86.5 to 91.3 us at slow_cold and 38 times from 48.6 to 73.6 us at fast_hot, all while vgp is still being stepped, and at typical vgp swings between 0.80 and 0.96 V with it. The block of commit a298f25, without the sense offset, releases once at 62.5 us in the same typical deck. The extracted stops depend on small changes on en. With the wiring capacitors from en to vss deleted, the extracted deck at typical completes, and the schematic deck stops at 86.4 us with 200 fF on en in place of its 50 fF (150 fF still completes).

3.16 Offset gates on en and the kick bench
------------------------------------------

With the offset gates on en, the extracted kick bench stopped with 'timestep too small' at node en at typical and fast_hot, and 200 fF more on en stopped the schematic run too (design note 3.15). In that bench the kick releases and re-arms many times while the drive steps vgp, 47 times at typical on the schematic, because vgp hangs on 200 kOhm: the vgp pull-down lifts the leg current over the offset's absolute threshold, the release removes the pull-down, and the leg current falls back under it. In the closed loop the OTA holds vgp after the release, and every power-up run of the startup bench at the three corners released exactly once (``signoff sim`` of the startup bench with the start-up block schematic, commit aad4226, sn read from the tables). The offset gates now sit on enx, a buffer of en made from enb, so the sense node's swing no longer couples into the 10 kOhm en input. On the schematic the kick bench then ran to its end at every corner also with 200 fF on en, and its rows kept their figures to four digits. The kick bench keeps its vgp drive and its rows read the first release.

XBP is drawn beside the en inverter's PMOS in the kick row and XBN beside its NMOS in the NMOS logic row. enx replaces en on the offset row's gate strap and has its own riser at the left edge. The first drawing passed DRC and LVS with 49 devices and 9 ports, and the block measures 5377 um2 (71.7 x 75.0 um), 7 % more than in note 3.15, because XBN widens the NMOS logic row by 2.9 um and enx adds a riser and two bus tracks. Of the 295 fF of extracted wiring, en carries 34 fF in place of 70 fF and enx 55 fF, and under keeps 7.7 fF. LU.b stays at 11.6 um, with no wide-metal spacing violation (``signoff run signoff/startup.toml --only drc,lvs,pex -j 3`` and ``python3 layout/rules.py build/layout/startup.gds`` on commit 282a492). With the block extracted, the kick bench ran to its end at slow_cold and fast_hot, but at typical it still stopped with 'timestep too small' at node en at 85.1 us, on a fall of sn in the re-arming stretch (``signoff sim signoff/startup.toml kick --samples 0 -j 3`` on commit 282a492). A plain ngspice copy of that deck completes once the 3.6 fF wiring capacitor from en to vss is deleted.

3.17 Kick bench drive through 200 kOhm
--------------------------------------

With the bench's maximum step cut to 10 ns, the extracted kick bench stopped at typical too, with 'timestep too small' at node en at 69.7 us, and with en tied straight to vdd it stopped at the same instant at node vcp; under mismatch 4 of 30 typical samples stopped (``signoff sim signoff/startup.toml kick --corner typical`` on commit ed96898 with the bench edited). The stops follow from the bench, not from the block. vgp hung on 200 kOhm, so the kick's own vgp pull-down of 0.3 to 0.7 uA moved vgp by up to 140 mV and set the leg current by itself: in a schematic run at typical with that drive, made on the block of commit aad4226 before the enable buffer, the leg current collapsed from 0.52 uA to 21 nA on each release, and idle toggled 43 times. The drive now reaches vgp through 20 kOhm, so the pull-down moves vgp by a few millivolts and the leg current follows the drive, as it follows the OTA in the closed loop; en is tied to vdd by a source and the step is ngspice's own again. The extracted bench then ran to its end at the three corners and in all 60 mismatch samples, idle fell once and sn toggled 3 times at typical (one release, the re-arming on the falling level and the release on the rising one), and the rows read sense share 0.342, 0.255, 0.271, arming level 0.240, 0.304, 0.178 V, 0.175 V in the lowest mismatch sample (fast_hot sample 2), and hysteresis 59.5, 45.3, 65.1 mV (``signoff sim signoff/startup.toml kick -j 4`` on the bench of commit 5671562, and ``signoff run signoff/startup.toml -j 2`` on that commit, which ended in SIGNOFF PASS with the same figures). The figures differ from note 3.15's schematic column because the take-over is now read on a drive that the pull-down no longer moves.

3.18 Sense take-over share at the ss, cold, high-supply crossing
----------------------------------------------------------------

At the crossing ss, -40 C, 1.32 V, passives bcs, the kick bench reads a sense take-over share of 0.514, above the 0.4 of row kick_sense, which signoff/startup.toml judges at the three sign-off corners (0.255 to 0.342 there). The kick's PMOS source carries 1.12 uA at that supply, against 0.34 uA at slow_cold's 0.9 V, and the sense leg takes over once the mirror carries a fixed share of the kick, so the share grows with the supply at ss and -40 C. The closed-loop power-up at the same crossing released the kick at 1.43 times the final core current and settled in 7.75 us, so a running core still releases the kick, with 1.9 times margin in place of the row's 2.5 (``signoff sim runs/crossings.toml startup temp loop ota enable droop dip ota_gain kick -j 4`` on commit 52cb626, Crossings of the voltage reference, section 4). Not repaired: a kick whose strength does not follow the supply would remove the cause, and the figure stands in signoff/pending as kick_sense_crossing.


4 Measurement
=============

4.1 Interpolation on a falling sweep
------------------------------------

The first interpolation of the bench figures (now in benches/table.py) assumed a rising sweep, so a temperature sweep from hot to cold raised an error instead of giving V(R1) at 27 C. The test of both sweep orders found it, and the interpolation now reverses a falling sweep first.

4.2 Off time taken past en's rise
---------------------------------

The first off_us in benches/enable.py searched for the fall of vref below 10 mV anywhere after en's fall. The test of a record whose vref stays at 70 mV while en is low still passed, because the search found the restart at 1.2 ms. The search now ends at en's rise, and the record fails.

4.3 Temperature sweep started near zero current
-------------------------------------------------

With the level-shifted pair, the temperature bench's first point at -40 C and 0.8 V settled at a state near zero current (0.4 mV across R1, vref at 0.26 to 0.28 V) at typical and slow_cold, so drift_0v8 printed no drift. The sweep then returned to the live branch at -35 C. The guesses now sit near the live point (vcp 0.6 V and vgp 0.45 V below vdd, g at 0.24 V, 60 mV across R1, vref at 0.55 V), and every corner starts live at 0.8 and 0.9 V.

5 Schematic against extracted core
==================================

The table below gives the worst figure of each row before and after the core was drawn. The schematic column comes from ``signoff run signoff/vref.toml`` on commit 1fbff94, whose cells carry estimated wire loads. The extracted column comes from the same command on commit ed52f2c, where the core is the netlist extracted from the drawn layout (capacitance only, 412 fF of wiring) and the OTA and start-up block stay schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - Extracted core
   * - Output voltage, every corner
     - 0.499 to 0.566 V
     - 0.499 to 0.566 V
   * - Temperature drift, 0.9 V
     - 64.2 ppm/C
     - 64.3 ppm/C
   * - Line regulation
     - 0.389 %/V
     - 0.388 %/V
   * - Mismatch sigma over mean
     - 0.71 %
     - 0.78 %
   * - Start-up of every mismatch sample
     - 0.484 to 0.576 V
     - 0.486 to 0.576 V
   * - Supply rejection at 1 kHz
     - 55.9 dB
     - 55.9 dB
   * - Settling after a 10 us ramp to 0.9 V
     - 23.1 us
     - 25.0 us
   * - Supply current, typical
     - 6.08 uA
     - 6.08 uA
   * - OTA loop phase margin
     - 62.7 deg
     - 59.1 deg
   * - Output dip in the droop bench
     - 0.43 %
     - 0.44 %

The extracted wiring of the core (412 fF) is larger than the 120 fF of wire loads that the core cells carried before, which costs 3.6 deg of phase margin at fast_hot and 1.9 us of settling at slow_cold. Capacitance cannot move a DC figure, so the change of the mismatch sigma comes from the netlist itself. Each mirror leg and cascode is now two halves, drawn in the order 1 2 3 3 2 1, and each half takes its own mismatch draw from the 30 fixed seeds.

6 Model
=======

6.1 Minimum supply taken at one temperature
-------------------------------------------

The model's VDD_MIN was one constant, read from the supply sweep at the corner's own temperature. The minimum supply of the circuit rises with temperature, so at slow_cold the model held its output down to 0.669 V at 85 C, where the circuit leaves its 1 % band at 0.720 V. The model now follows a dropout law in temperature, fitted at each corner by the model bench.

6.2 Straight dropout law
------------------------

The minsupply bench was run at ten temperatures from -40 to 85 C at each corner (``signoff sim signoff/vref.toml minsupply --corner CORNER --at temp=-40,-25,-10,0,10,27,40,55,70,85 -j 2``, extracted core, commit 748ae3f). The minimum supply rises by 0.41 to 0.56 mV/C on average, and the slope between neighbouring temperatures varies from 0.32 to 0.46 mV/C at slow_cold and less at the other corners. A straight law through -25 and 70 C missed the sweep by up to 1.5 mV at -40 C and 1.7 mV at 27 C (slow_cold), and one through 0 and 70 C by up to 3.8 mV at -40 C. A law fitted at -40 and 85 C leaves nothing to compare at the ends of the range. The law is therefore quadratic, fitted at -25, 27 and 70 C, and it extrapolates to within 0.5 mV at -40 C and 0.9 mV at 85 C on the same data.

6.3 Free-running time step
--------------------------

The model updated vref every 10 ns for the whole of a simulation, settled or not, which is 100,000 wake-ups per millisecond of chip time. It now updates on a change of en, vdd or temp_c and steps only while the output settles. A start-up at typical now costs one pause for the delay and about 2,500 steps (ten time constants of 2.5 us), after which the model stays idle until an input changes. A planted fault that restores the free-running step fails the testbench's four quiet checks.

6.4 Output current of the level-shifted core
--------------------------------------------

With the level-shifted pair the model first kept its old law, vref = VSG,DT + K (RS/R1) V(R1) with K = 1. ``signoff sim signoff/vref.toml model --schematic`` (commit 864ca9e with RS/R1 set to 2.8) gave model errors of 4.43, 4.34 and 5.53 mV at typical, slow_cold and fast_hot. The output leg carries two thirds of the M2 leg, and the M2 leg carries I plus the current of Rls2. Ms conducts about 5 % less than M1 at fast_hot, because its drain sits Vls lower, so Rls carries about 0.47 I rather than I/2, and the output current is about 1.8 % below V(R1)/R1. The model now writes the output current as the circuit makes it, K (V(R1)/R1 + Vls/Rls) with K = 2/3, and fits Vls (na - g) against temperature with V(R1)'s basis. R1/Rls (250 over 600 squares) is a design constant like RS/R1, so a unit left out of a level-shift resistor still shows as model error. The same command then gave 0.67, 0.54 and 0.90 mV.

6.5 Probe operating point at ff and 27 C
----------------------------------------

The fit took its three probes from separate operating points at -40, 27 and 85 C. At fast_hot the point at 27 C did not converge, ngspice fell back to a transient operating point of 10 us (its default), and the probe read vref 11 mV below the temperature sweep at 25 and 30 C, because the 10 pF load was still charging. The probes are now read off one temperature sweep in 1 C steps, which follows the live branch, and every deck of the model bench sets the transient operating point to 1 ms (note 7.1).

6.6 Summing ratio held constant over temperature
------------------------------------------------

The model first took RS/R1 and R1/Rls as counts of squares, constant over temperature, with the trim string's segments as 3.2 um of a 30 um unit. Compared with the transistors at codes -32, 0 and +31 (``signoff sim signoff/vref.toml model --corner typical --schematic`` on commit 5f1cd9c with the three-code comparison added), its chord slope from -40 to 85 C was off by 0.71, 2.50 and 4.26 uV/C, above the 2 uV/C of row model_slope. In the kit's rppd model each contact is 35 Ohm um at -950 ppm/C against +170 ppm/C for the body. The contacts are 8 % of a segment against 1 % of a unit, so the segments' share of RS falls by 1 % over the range, and more so at the high codes. With the segments taken from the kit's terms, the same command gave 0.56, 0.71 and 0.88 uV/C, but at fast_hot (the same command at every corner with -j 3) it read 2.90, 3.16 and 3.53 uV/C with an error of 1.48 mV (note 6.7).

6.7 Level shift read on the M1 side
-----------------------------------

The output leg copies the M2 leg, whose level-shift current is set by nb - g, but the probe read Vls as na - g. The OTA leaves na above nb by 0.17 mV at -40 C and 0.71 mV at 85 C at typical and by 1.32 mV at 85 C at fast_hot (plain ngspice temperature sweep of the schematic at 0.9 V). Over the range the transistors' summed drop then moved from 0.24 % to 0.06 % above the model's at typical and from 0.34 % above to 0.09 % below at fast_hot. Read as nb - g, it stayed 0.34 % and 0.43 % above at every temperature, which is R1/Rls counted in squares: the kit widens the body by 12 nm and adds the contacts, so R1/Rls is 1.2 % above 250/600. The model now takes RS/R1 and R1/Rls from the drawn sizes and the kit's rppd terms at each temperature, and the bench reads Vls as nb - g. ``signoff sim signoff/vref.toml model --schematic -j 3`` on commit 6fa4578 gave the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Largest error over codes -32, 0 and +31 (mV)
     - 0.26
     - 0.51
     - 1.22
   * - Largest chord slope error (uV/C)
     - 0.12
     - 1.31
     - 0.76
   * - Minimum supply error (mV)
     - 0.41
     - 0.47
     - 1.07

The fast_hot error is an offset that grows with the code (0.75 mV at -32, 1.22 mV at +31), while its slope error stays under 0.8 uV/C.

7 Simulation
============

7.1 Transient operating point
-----------------------------

With all three blocks extracted, Newton's method, gmin stepping and source stepping failed at many DC points, and ngspice fell back to a transient operating point of 10 us, its default. That left the 10 pF load still charging, so the temp, line, loop and psrr benches read points up to 45 mV below the settled output, and some DC sweeps started near zero current (``signoff sim signoff/vref.toml temp line psrr loop model --samples 0`` on commit 670a873 with the layouts of a298f25). Every DC and AC bench and every deck of the model bench now sets the transient operating point to 1 ms with ``optran 1 1 1 1u 1m 0``. At typical and 1.32 V the 1 ms point of the line bench read vref 0.538719 V, where Newton converged on the same deck with the schematic blocks at 0.538722 V (plain ngspice on the deck that signoff wrote). The transient benches start from a supply at 0 V and keep ngspice's default.

7.2 Operating points that lost the time step at slow_cold
---------------------------------------------------------

In CI on commit ed96898, with the start-up block's enable buffer drawn, two runs at slow_cold gave no value. The psrr bench's AC analysis solved its own operating point after the bench's op had settled by the 1 ms transient, and that second transient point, started from the first one's state, lost the time step with every node at NaN. The model bench's dropout sweep at 70 C lost the time step in its first transient point, with the supply stepped to 0.9 V. Plain ngspice copies of both decks reproduced each stop.

The first repair ramped the sources over the first 100 us of the transient point (``optran 1 1 1 1u 1m 100u``). The dropout deck's op then settled at vref 0.5705 V, but ngspice keeps the ramp on in the analyses that follow, so every DC sweep after it solved with its sources at 0: ``signoff run signoff/vref.toml -j 6`` on commit 5671562 printed only i_core_ua 5.6e-23 uA in the temp bench at every corner and failed rows drift, line, psrr, phase_margin and the model rows. The ramp was taken out again. The psrr bench now resets the circuit before its AC analysis, so that the second point is solved from the start like the first, and it reads vref's guess from the output node, where an inner name that does not exist had left it ignored. The model bench's dropout sweeps start at 1.32 V, as the model's supply sweep does, and the figures are read from 0.9 V down (the minsupply bench starts at the corner's vdd, section 7.3): at slow_cold and 70 C the operating point at 1.32 V converged at once by Newton's method (vref 0.5710 V), where gmin stepping, source stepping and the transient point all failed at 0.9 V, also from guesses within a few millivolts of the live point. With these changes ``signoff sim signoff/vref.toml model psrr loop temp line -j 6`` on commit 409154b, all blocks extracted, met every row of those benches at the three corners: psrr 62.1, 59.5 and 58.4 dB, phase margin 64.8, 68.0 and 62.0 deg, model error 0.67, 0.53 and 0.90 mV and dropout error 0.36, 0.42 and 0.83 mV at typical, slow_cold and fast_hot.

7.3 Benches that sweep their own supply
---------------------------------------

``signoff sim signoff/vref.toml minsupply noise enable pulldown dip`` and ``signoff sim signoff/vref.toml inversion stack --schematic`` on commit 409154b stopped before any simulation with 'the deck of bench minsupply (stack) never uses {vdd}, which this row or its corners set', and ``signoff sim runs/crossings.toml`` stopped in the same way on the droop bench. The two design benches had started their sweeps at a fixed supply and have no row whose reason could say so. They now start at the corner's vdd and lower the supply to 0.5 V, as before, through a second source, Vdrop, swept by a ``.dc`` card from 0 to {0.5-vdd}; so at every sign-off corner the sweep still passes 0.9 V, where minsupply takes its reference and stack its margin. A first version swept Vdrop by a fixed 0.82 V and lost the time step at slow_cold at a supply of 0.42 V, far below the dropout. The crossings configuration gained the droop row of the sign-off configuration (dip at most 2 %), whose reason says that the bench drives its own supply.

7.4 Time step of the power-up bench
-----------------------------------

The trim string, its mux and the decoder roughly triple the power-up bench's run time, which the startup_mismatch and mismatch rows repeat 277 times in a sign-off run. At typical, 1.2 V and 27 C, one run took 11.7 s with the schematic blocks before the trim, 24.5 s with the string and mux and the selects tied to the rails, and 36.8 s with the decoder as well (``signoff sim signoff/vref.toml startup --corner typical --samples 0 --at vdd=1.2 --at temp=27 --schematic``, commit e87968f and a copy of it without the decoder, the three runs side by side on 8 cores); with the three blocks extracted the same run took 44.4 s before the trim (commit daf41b2). The deck asked for ``tran 20n 150u``, and ngspice takes the print step as its largest step, so every run made at least 7,500 steps, most of them on a settled output. With a 100 ns print step the extracted run of commit daf41b2 took 14.2 s (five runs side by side) and read the same vref and idd_ua, settle_us 8.13 in place of 8.07 us and release_share 1.252 in place of 1.258. On the schematic with the trim at slow_cold, -40 C and 0.9 V the run took 11.7 s in place of 34.6 s (four step sizes side by side), with settle_us 16.431 in place of 16.421 us. A 300 ns step read 16.656 us, because the settling time is interpolated between stored points, and a 1 us step lost the time step at 15.4 us. The bench now prints every 100 ns.

7.5 Sparse solver on the extracted blocks
-----------------------------------------

With the string and the mux drawn, one power-up run at slow_cold, -40 C and 0.9 V took 105 s in plain ngspice on the deck that signoff wrote, against about 19 s on the schematic. Both made the same number of time points and iterations (1821 and 4834), so the time went into the linear solver. The extracted core carries 1920 capacitors, 965 of them couplings under 0.1 fF between distant nets, and ngspice's default Sparse 1.3 solver fills the matrix in around them: the same deck with those couplings deleted took 31 s. KLU took 27 s on the whole extracted deck and printed the same figures to the last digit (``.option klu``, a scratch copy of commit 78c8c28 with the core of the trim layout, on a machine loaded with other runs). The startup, temp, line, psrr, loop and droop benches now solve with KLU. At typical the five DC, AC and droop benches took 122 s in place of 590 s with every figure unchanged (``signoff sim signoff/vref.toml temp line psrr loop droop --corner typical --samples 0 -j 2``). The noise bench keeps the Sparse solver, because KLU breaks ngspice's noise analysis. With the core of 4.5 um trim segments drawn, the temp bench at slow_cold and 0.8 V and the loop bench at slow_cold lost the time step in their 1 ms transient operating point under KLU, after warnings of a singular matrix at the internal noise node of a PSP transistor in the decoder, a node that no DC current reaches. Sparse ran both decks to their end, in 157 s and 378 s. A shunt of 1e12 Ohm from every node to ground (``.option rshunt=1e12``) removes the singular node, and KLU then ran them in 24 s and 75 s with tc_ppm 78.593 against 78.588 ppm/C and pm_deg 67.903 against 67.902 deg (plain ngspice on the decks of ``signoff sim signoff/vref.toml temp loop`` on commit 995056b). The shunt draws 0.6 pA at the output, a few tenths of a microvolt through its source impedance. Every bench that solves with KLU now sets it, and at the three corners the startup, temp, line, psrr, loop, droop, model and trim benches ran to their end with every row met (``signoff sim signoff/vref.toml startup model trim --samples 0`` and ``temp line psrr loop droop``, the same commit with the option). In the CI run of commit afc561d the planted fault rs_two_units_short went uncaught, because the model bench's supply deck of the faulted core at slow_cold stopped under KLU with a singular matrix at a contact node of the looped RSb unit, and a run that gives no value does not count as a fail. The model bench, and the trim bench through it, now solves a deck that KLU stops once more with Sparse and says so in its log; with the fault applied the supply and dropout decks at slow_cold then ran under Sparse and the bench missed model_agreement with 14.9 mV and model_slope with 41.1 uV/C (``signoff sim signoff/vref.toml model --corner slow_cold`` in a scratch worktree of commit 89ab760 with the fault and the fallback).

7.6 Operating points of the temperature sweeps
-----------------------------------------------

Sweeps that started at -40 C solved their first point by gmin stepping or by the 1 ms transient point, 3,000 to 8,800 iterations or 7 to 24 s a deck on the schematic, and in the model bench the probe and sweep decks took 22 and 21 s of its 131 s at typical (``signoff sim signoff/vref.toml model --corner typical --schematic``, commit 5f1cd9c). Guesses on every labelled net of the running state, the start-up latch and the OTA made the point at -40 C converge by Newton's method at typical and fast_hot, but not at slow_cold or in its first mismatch sample, while at 85 C it converged within 51 to 67 iterations in all four (plain ngspice on the schematic at 0.9 V). The temperature sweeps of the model and trim benches now start at 85 C and run down from those guesses, and the model bench took 96, 93 and 92 s at the three corners on commit 6fa4578. With the trim string in the schematic, the model bench's supply deck at slow_cold found no operating point at -40 C and 1.32 V from its old guess, so it takes the same guesses at 1.32 V.

8 Trim decoder
==============

8.1 Unknown selects tested as one bus
-------------------------------------

The first testbench tested both select buses for x and z with one ``$isunknown`` of their concatenation. Icarus 13 answered 0 on the first call and 1 on every later one, so 63 of the 64 codes failed with defined selects (iverilog and vvp on the first testbench with the decoder of commit dd8f2c7). Each bus is now tested alone, and a planted x on fine_n[0] at code 5 fails exactly the two checks of that code (tests/test_decoder.py).

8.2 Kit cells as black boxes
----------------------------

Yosys 0.69 stops on the specify blocks of the kit's Verilog cells, first on their edge-sensitive paths and, with -specify, on ifnone. Those cells also lack VDD and VSS. The generator (flow/spice.tcl) now makes its black boxes from the .subckt lines of the kit's SPICE, so each cell has the SPICE pin order with its supplies, and connects VDD and VSS of every instance inside Yosys.

8.3 Port order of the routed netlist
------------------------------------

OpenROAD writes the routed netlist with its ports in name order (coarse_n, fine_n, trim), so the first generated subcircuit had trim last, and cells/vref.spice would have driven the selects from the trim inputs. The generator now puts the ports back in the RTL's order before Yosys reads the netlist, and a port set that differs stops read_verilog. tests/test_decoder_netlist.py checks the interface and decodes all 64 codes through the committed cells.

8.4 Top module written without a subcircuit
-------------------------------------------

write_spice writes the design's top module as bare instances, without .SUBCKT. The generator clears the module's top attribute before writing.

8.5 Output load of 0.2 pF
-------------------------

With 0.2 pF on every select in the constraints, ``make netlist`` (on commit acfab5f with that load) gave 36 cells and 489.9 um2, because repair to Liberty's 2.5 ns transition limit at the slow corner put a buf_8 behind 12 of the 16 selects. The eight fine switches take 59 fF of gate charge over a 1.2 V swing (schematic devices at tt and 27 C in a plain ngspice deck), so the constraints now give 0.1 pF, which leaves room for the core's wiring, and the flow keeps 24 cells.

8.6 Start-up bench losing its time step
---------------------------------------

With the routed netlist in place of the interim one, ``signoff sim signoff/vref.toml startup --samples 0 --schematic -j 3`` (commit 87ca6ba) stopped with 'Timestep too small' on node vdd at slow_cold (15.9 us), at fast_hot (7.0 us) and at typical and 0.9 V (12.6 us), where the interim netlist gave every figure. Plain ngspice copies of the typical 0.9 V deck stopped in the same way with the decoder replaced by ideal selects, and with the interim netlist and Cen at 50.1 fF in place of 50 fF. With a largest step of 50 ns (``tran 100n 150u 0 50n``) the routed netlist ran at all five conditions of the copies. The cause is the bench's 100 ns step, raised from 20 ns in commit dd8f2c7, and not the decoder. The stop comes from ngspice's truncation-error control: with its default trtol of 7 the step grows to the 100 ns bound on the slow ramp and meets the release's fast edge too long, and the step then shrinks to 1e-19 s without converging. With trtol=1, which holds the truncation error seven times tighter, the bench ran to its end at every sign-off condition in 19 s a run, where a 50 ns bound took 28 s, and both read the same figures (settle_us 16.466 and 16.443 us at slow_cold, 11.945 and 11.928 us at typical and 0.9 V; ``signoff sim signoff/vref.toml startup --samples 0 --schematic`` on commit 58cdd1e with the bench edited). Ten mismatch samples at slow_cold, -40 C and 0.9 V ran to their end too, with settle_us 16.25 to 17.01 us (``--samples 10 --at temp=-40 --at vdd=0.9``). The bench now sets trtol=1.

9 Trim
======

9.1 Code changed within one sweep
---------------------------------

The first trim decks changed the code within one nested DC sweep, through a code source that bench-level B sources decoded onto the trim pins. With the code inside and temperature outside, the decoder's cells switched at each code change in one Newton step, which failed and fell back to gmin stepping or the transient point: the typical run took 588 s and slow_cold lost its operating point. With the code outside, a code change came with a jump from 85 to -40 C and the runs took 7 to 24 s. Separate sweeps for each code, each from its own operating point at -40 C, fell back to gmin stepping and the transient point for codes +31 and -32 at fast_hot (32 s). The trim bench now sets six pin sources to 0 or the supply by alter between analyses, and each of its four sweeps starts at 85 C from the guesses of note 7.4 (plain ngspice decks on the schematic at 0.9 V).

9.2 Trimmed drift held by the bow
---------------------------------

Trimmed to a zero chord, every part keeps the bow of VSG,DT. A cap of quadratic coefficient c leaves a box of c (62.5 C)^2 over -40 to 85 C, 47 ppm/C at typical. Over 30 mismatch samples and the nominal part, the trim bench at 0.9 V gave the figures below (``signoff sim signoff/vref.toml trim --schematic -j 3`` on commit 41329c4), so row trim_drift is missed at every corner. It stays pending until the curvature correction of the architecture (section 10).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Trimmed drift (ppm/C)
     - 48.0 to 51.1
     - 43.4 to 44.9
     - 66.3 to 77.8
   * - Bow of the trimmed curve (uV/C^2)
     - -0.85 to -0.82
     - -0.81 to -0.79
     - -1.17 to -1.04

9.3 Trim range at the ff, wcs crossing
--------------------------------------

The step is 2.18 to 2.26 uV/C a code at the three corners and 2.04 to 2.10 uV/C at the ff, wcs crossing, against the 3.0 uV/C of the trim budget, because the level-shifted pair's V(R1) rises by about 0.21 mV/C at typical, where the budget took the 0.31 mV/C of the diode-connected pair. The range is then about -71 to +68 uV/C. At the ff, wcs crossing (0.9 V) the nominal part needs code 27, and over 30 samples the unrounded code spans 22.3 to 31.4, so samples 5 and 13 choose +31 and fail (``signoff sim runs/crossings.toml trim --corner ff_hot_wcs_0v9 --samples 30 --schematic -j 3`` on commit 41329c4). The range must grow by at least four codes upwards, or the code-0 ratio move up, before the crossing closes. The segments are now 4.5 um long (1.024 kOhm at typical in the kit's model) and RSb is 23 units, so code 0 holds RS within 0.3 kOhm of 28 units and every code moves the slope by 3.01 to 3.13 uV/C at the sign-off corners and 2.83 to 2.89 uV/C at the ff, wcs crossing. There the 30 samples choose codes 17 to 23, eight codes short of the end of the range (``signoff sim runs/crossings.toml trim --corner ff_hot_wcs_0v9 --samples 30 --schematic -j 2`` and ``signoff sim signoff/vref.toml trim --schematic -j 2`` on commit aca3908). vtop sits 32 segments above vref at code 0, 23.8 mV at slow_cold and 0.9 V (``signoff sim signoff/vref.toml stack --corner slow_cold --schematic`` on commit 52ec43e).

9.4 Drift at 0.8 V with the string above vref
---------------------------------------------

The stretch row drift_0v8 rose at slow_cold from 63.5 ppm/C before the trim string to 78.6 ppm/C at code 0, and from 52.0 and 75.1 to 60.0 and 79.0 ppm/C at typical and fast_hot, while the drift at 0.9 V moved by at most 2.2 ppm/C (CI runs of commits b9654f3 and afc561d). The output leg now ends at vtop, 32 segments above vref, which leaves it less headroom at 0.8 V, a supply below the specified range. Whether that causes the rise was not examined, and the row stays met, well under its 200 ppm/C.
