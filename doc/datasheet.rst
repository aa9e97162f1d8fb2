=====================================
Aitlow voltage reference: datasheet
=====================================

1 Description
=============

Aitlow is a MOS-only voltage reference for the always-on domain of a power-management chip on IHP SG13G2. It delivers 0.50 to 0.57 V untrimmed from a 0.9 to 1.32 V supply and draws 6.3 uA at 1.2 V and 27 C. From -40 to 85 C at a 0.9 V supply and trim code 0 it drifts by at most 73 ppm/C at the three sign-off corners (section 4.1) and by at most 84.4 ppm/C over the nominal part and 30 mismatch samples at fast_hot (section 9.3). With fast transistors and wcs passives, a crossing of the specification's ranges that the sign-off corners leave out, 30 mismatch samples drift by 129.1 to 164.2 ppm/C (record Trim of the PTAT ratio, section 2), and the nominal part drifted by 145.5 ppm/C on the core before the trim string (record Crossings of the voltage reference, section 3). Each of these figures comes from transistors with the core, the OTA and the start-up block extracted, and each is within the specification's 200 ppm/C. No junction sits in its signal path, so its output stays within 1 % down to a supply of 0.73 V at every corner and temperature (0.724 V at slow_cold and 85 C, section 4.2).

The output is the source-gate voltage of a dynamic-threshold PMOS (DTMOS), whose n-well is tied to its gate and which falls with temperature, plus the drop of a PTAT current across the summing resistor RS. The PTAT current comes from two weakly inverted NMOS at a current-density ratio N = 8 with R1 in the source of the sparser one, M2. M1 and M2 share a gate node g, which sits a level shift Vls below their drains na and nb: each drain reaches g through its own resistor (RLA, RLB) of R1's material, and Ms, a copy of M1, sinks both resistor currents. A two-stage Miller OTA holds na and nb equal through a low-voltage cascode PMOS mirror. The legs o1 and o2 carry 1.5 I, the pair's current and one level-shift current, and the third leg o3 carries I into the output branch. The output is

    vref = VSG,DT + K (RS / R1) (V(R1) + (R1 / Rls) Vls),   K = 2/3, RS / R1 = 2.8, R1 / Rls = 250 / 600

where V(R1) is the difference of the two gate-source voltages, 62.1 mV at the typical corner, 0.9 V and 27 C, and Vls is 70.1 mV there (temp bench with all blocks extracted, and inversion bench on the schematic, ``signoff sim signoff/vref.toml inversion stack --schematic -j 2`` on commit b9654f3). A start-up block injects a limited current into na at power-up and pulls vgp down through a current limit. It releases both once the mirror carries current and the output has charged past an arming level of 0.18 to 0.30 V, and re-arms when the output falls 45 to 65 mV below that level; while the sense leg carries no current it empties the output, so the kick re-arms after a supply dip with en tied to vdd. With en low it switches every branch off and pulls the output to vss.

The diagram below shows the signal flow, with net names as in the netlists.

::

                         vdd
          +---------------+----------------+------------------+
          |  mirror: three cascoded PMOS legs, gate vgp, cascode gate vcp
          |   o1 (1.5 I)      o2 (1.5 I)          o3 (I)      |
          +------+---------------+--------------------+-------+
        vgp ^    |               |                    |
            |    na --RLA-+-RLB--nb                   vref ---> output, 10 pF load
     ota out|    |        g      |                    |
            |    M1   Ms (diode) M2 (8 units)         RS (28 rppd units)
            |    gates of M1, M2 and Ms on g          |
    inn <---+--- na              |                    ns
    inp <----------------------- nb   R1 (10 units)   |
    bias <-- g                   |                    DTMOS 55u/2u, own n-well,
                                vss                   gate = drain = well = vss
    startup: en inverter (enb), kick into na, cascoded sense leg on vgp and vcp
             with its load on g, arming level on vref, vgp pull-down while kicking,
             power-down switches on vgp, na and vref; the OTA clamps its first
             stage on enb

2 Ports
=======

The reference has the ports in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 0.9 to 1.32 V, 1.2 V nominal
   * - vss
     - ground
     - substrate and ground
   * - en
     - input
     - high enables the reference, at vdd level
   * - vref
     - output
     - reference voltage, unbuffered, pulled to vss while en is low
   * - trim[5:0]
     - input
     - trim code of the PTAT ratio, two's complement, static, at vdd level; 0 (all low) is the untrimmed part (section 9)

3 Operating conditions
======================

The reference is specified under the conditions in the table below. The three sign-off corners pair the process and passive corners with the ends of the supply and temperature ranges.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Supply vdd
     - 0.9 to 1.32 V, 1.2 V nominal
   * - Temperature
     - -40 to 85 C
   * - Output load
     - 10 pF, no DC load
   * - en
     - driven to vss or vdd, through 10 kOhm in the benches
   * - Corner typical
     - tt, 1.2 V, 27 C, passives typical
   * - Corner slow_cold
     - ss, 0.9 V, -40 C, passives wcs
   * - Corner fast_hot
     - ff, 1.32 V, 85 C, passives bcs

4 Electrical characteristics
============================

4.1 Rows of the specification
-----------------------------

The table below gives each row of the specification at the three corners. Every figure comes from transistors at trim code 0 with the core, the OTA and the start-up block extracted from their drawn layouts (capacitance only) and the trim decoder's standard cells from the kit's SPICE netlist, made by ``signoff run signoff/vref.toml`` in the CI run of commit afc561d (record Sign-off tables). The model rows compare the real-number model with the same circuit. The supply current at slow_cold and fast_hot is the idd_ua figure of the same run's startup bench at the corner's own supply, which no row limits.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Parameter
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Unit
   * - Output voltage
     - 0.45 to 0.60
     - 0.5389
     - 0.5706
     - 0.4991
     - V
   * - Temperature drift, box method, -40 to 85 C, vdd 0.9 V
     - at most 200
     - 49.2
     - 57.3
     - 73.0
     - ppm/C
   * - Temperature drift at vdd 0.8 V (stretch)
     - at most 200
     - 60.0
     - 78.6
     - 79.0
     - ppm/C
   * - Line regulation, 0.9 to 1.32 V
     - at most 2
     - 0.177
     - 0.127
     - 0.359
     - %/V
   * - Supply rejection at 1 kHz
     - at least 30
     - 58.6
     - 57.3
     - 54.8
     - dB
   * - Settling to 1 % after a 10 us ramp to 0.9 V
     - at most 50
     - 12.2
     - 16.9
     - 7.50
     - us
   * - Supply current at the corner's supply
     - at most 8 at typical
     - 6.31
     - 4.23
     - 8.60
     - uA
   * - OTA loop phase margin
     - at least 45
     - 64.8
     - 67.9
     - 61.9
     - deg
   * - Output dip, supply falling from 1.32 to 0.9 V in 10 us (own row)
     - at most 2
     - 1.14
     - 1.75
     - 0.992
     - %
   * - Model against transistors, -40 to 85 C
     - at most 2
     - 0.29
     - 0.52
     - 1.12
     - mV
   * - Model minimum supply against transistors, -40 and 85 C (own row)
     - at most 2
     - 0.38
     - 0.50
     - 1.08
     - mV
   * - Model chord slope against transistors, -40 to 85 C, codes -32, 0 and +31 (own row)
     - at most 2
     - 0.27
     - 1.61
     - 0.26
     - uV/C

The mismatch rows ran 30 samples with fixed seeds at each of their conditions in the same run, as given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 50 16 34

   * - Parameter
     - Limit
     - Result
   * - Output sigma over mean, typical, 27 C, vdd 0.9 V
     - at most 2 %
     - 0.99 %
   * - Output of every sample, slow_cold and fast_hot, -40 and 85 C, 0.9 and 1.32 V
     - 0.45 to 0.60 V
     - 0.487 to 0.582 V (240 samples)
   * - Settling of every sample, slow_cold and fast_hot, -40 and 85 C, 0.9 V (own row settle_mismatch)
     - at most 25 us
     - 7.28 to 17.43 us (120 samples)

4.2 Figures without a limit
---------------------------

The specification asks the datasheet for the minimum operating supply, the output noise and the area, and a user also needs the behaviour with en low and after a supply dip. The figures in the table below come from the design benches minsupply, noise, enable, pulldown and dip at trim code 0, run by ``signoff sim signoff/vref.toml minsupply noise enable pulldown dip --samples 0 -j 2`` on commit 89ab760 with the KLU solver that commit 6cea1c5 gives minsupply, pulldown and dip, with the core, the OTA and the start-up block extracted. The enable bench lost its time step at fast_hot at en's rise under KLU, and at slow_cold it had not finished after 30 minutes under Sparse, so it now holds the truncation error tighter (trtol=1) as the startup bench does, and its figures come from ``signoff sim signoff/vref.toml enable --samples 0 -j 3`` on commit 52ec43e with that option. The minimum supply at -40 and 85 C is the transistors' figure of the model bench in the CI run of commit afc561d, which finds it in the same way. runs/datasheet-benches.md gives the commands of the runs before the trim.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
     - Unit
   * - Minimum operating supply at the corner's temperature (27, -40, 85 C)
     - 0.699
     - 0.689
     - 0.702
     - V
   * - Minimum operating supply at -40 C
     - 0.657
     - 0.689
     - 0.624
     - V
   * - Minimum operating supply at 85 C
     - 0.731
     - 0.759
     - 0.702
     - V
   * - Output noise, 0.1 to 10 Hz
     - 71.0
     - 63.9
     - 77.7
     - uV rms
   * - Output noise, 10 Hz to 100 kHz
     - 141
     - 127
     - 156
     - uV rms
   * - Noise density at 1 kHz
     - 1.12
     - 1.01
     - 1.22
     - uV/sqrt(Hz)
   * - Supply current with en low
     - 0.012
     - 0.0005
     - 0.256
     - uA
   * - Output with en low
     - under 0.01
     - under 0.01
     - 0.016
     - mV
   * - Settling to 1 % after en rises
     - 18.6
     - 29.0
     - 15.1
     - us
   * - Output below 10 mV after en falls
     - 1.02
     - 1.80
     - 0.99
     - us
   * - Output shift by the leakage of the off pull-down, en high
     - 0.29
     - 0.14
     - 13.9
     - uV
   * - Restart after a supply dip to 0.3 V for 200 us, en tied to vdd
     - 11.6
     - 18.1
     - 10.4
     - us

The minimum operating supply is the highest supply below 0.9 V at which vref leaves a band of 1 % around its value at 0.9 V, found by a DC sweep in 1 mV steps from the corner's supply (1.32 V in the model bench) down to 0.5 V at the corner's process and passives. The noise comes from ``.noise`` with the 10 pF load. The rppd resistors, whose noise the bench checks before it quotes a figure, make 10.1 to 10.4 % of the noise power from 10 Hz to 100 kHz, and flicker noise of the transistors makes most of the rest. The power-down current is the average from 1.0 to 1.1 ms after en falls. The output pull-down is three minimum-length lv NMOS in series, and its leakage with en high is measured by the pulldown bench, which powers two equal references and adds one more off stack to one of them. The difference of their outputs is the shift that one stack causes (69 pA of leakage into about 202 kOhm at fast_hot). The stack's own mismatch was not simulated in that bench. The dip bench lowers the supply from the corner's vdd to 0.3 V and back with en tied to vdd through 10 kOhm; restart_us is the settling time of vref counted from the end of the dip at 310 us, when the output still held 0.274 V at typical, and the core's current fell to 10 % of its settled value during the dip. A dip to 0.6 V does not stop the core (Crossings of the voltage reference, section 5).

5 Curves
========

The curves below were generated by doc/curves.py from ``signoff sim`` runs on commit 409154b, with the core, the OTA and the start-up block extracted (record Datasheet curves). They show the core before the trim string and mux were added and were not drawn again; on the trimmed core at code 0 the rows of section 4.1 moved by at most 2.2 ppm/C of drift at 0.9 V (15.1 ppm/C at 0.8 V, slow_cold), 3.6 dB of supply rejection and 3.2 us of settling. The trim curve of section 9.3 is drawn from the trimmed core. Each picture names its runs in a footnote.

.. figure:: figures/vref_temp.png

   Output voltage against temperature at vdd 0.9 V, the supply of the drift row.

.. figure:: figures/vref_line.png

   Output voltage against supply.

.. figure:: figures/psrr.png

   Supply rejection against frequency with the 10 pF load. Near the loop crossover it dips to 9.9, 8.3 and 10.4 dB at 501, 355 and 562 kHz (typical, slow_cold, fast_hot, read from the psrr tables of ``signoff sim signoff/vref.toml model psrr loop temp line -j 6`` on commit 409154b).

.. figure:: figures/loop_gain.png

   Loop gain and phase of the OTA loop, from a Tian probe in the vgp net.

.. figure:: figures/startup.png

   Power-up from a 10 us supply ramp with en tied to vdd through 10 kOhm. The output pull-down holds vref at vss until the sense leg takes over.

.. figure:: figures/noise_density.png

   Output noise density with the 10 pF load.

.. figure:: figures/model_error.png

   Real-number model minus transistors from -40 to 85 C, with the model's device terms fitted at each corner.

6 Layout and area
=================

Each of the three blocks is drawn by its own KLayout script with the kit's cells, and every binding run simulates the three extracted netlists (capacitance only). The core (layout/core.py) places M1 and Ms side by side in the centre of a common-centroid array of the eight M2 units inside a ring of dummies, splits the mirror legs and cascodes into halves placed symmetrically, builds R1 and RSb as one interleaved, mirror-symmetric row of equal rppd units with a dummy at each end, draws the 64 trim segments as one straight row with a dummy at each end and the 72 mux switches beneath their taps in one n-well tied to vtop, and RLA and RLB as one row of narrow units interleaved with each other, with dummies, at the riser end of the resistor row. The DTMOS has its own n-well. The OTA (layout/ota.py) draws its input pair in two rows, A B B A over B A A B with dummies, in one n-well tied to the tail, its NMOS mirror load as 1 2 2 1 between dummies, the Miller and feed-forward capacitors as two cap_cmim and the nulling resistor as straight rppd units. The start-up block (layout/startup.py) draws the kick, the sense leg and its cascode beside the sense load (copies of M1's fingers on g), the arming devices, the offset stack, the logic rows with the enable buffer, and the power-down switches.

The table below gives the checks of ``signoff run signoff/NAME.toml`` in the CI run of commit afc561d, and of ``make rules`` (the core on commit 3fbb797, the OTA and the start-up block on commit 5671562, whose layouts the later commits keep). The area is the bounding box that signoff measures for each cell.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Check
     - core
     - ota
     - startup
   * - DRC, kit deck
     - no violation
     - no violation
     - no violation
   * - LVS
     - 222 devices, 24 ports
     - 14 devices, 7 ports
     - 49 devices, 9 ports
   * - Extracted wiring (fF)
     - 1171
     - 355
     - 295
   * - LU.b, worst distance to a substrate tie (at most 20 um)
     - 17.24 um
     - 17.6 um
     - 11.6 um
   * - Wide-metal spacing violations
     - 0
     - 0
     - 0
   * - Area (um2)
     - 20959
     - 10195
     - 5377
   * - Planted layout fault, caught by LVS
     - one R1 unit left out
     - one input-pair finger on the other input
     - one sense-load unit left out
   * - Verdict
     - SIGNOFF PASS
     - SIGNOFF PASS
     - SIGNOFF PASS

The three cells add up to 36,531 um2, 6,273 um2 more than before the trim string and mux were drawn into the core, and the trim decoder adds 206.8 um2 of standard cells (section 9.4). The blocks are not yet assembled into one macro, so the wiring between them is still an estimate in cells/vref.spice, and the macro's own area, with that wiring and its ports, is not measured.

.. figure:: figures/core_layout.png

   The drawn core.

.. figure:: figures/ota_layout.png

   The drawn OTA.

.. figure:: figures/startup_layout.png

   The drawn start-up block.

7 Real-number model
===================

model/vref_model.sv is a real-number SystemVerilog model for chip simulations. Its ports are vdd and temp_c (reals, in V and C), en, the trim code trim[5:0] and the real output vref. An unknown code counts as 0. It computes

    vref = VSG,DT(T) + K (RS / R1) (V(R1)(T) + R1_RLS Vls(T)) + LINE_SLOPE (vdd - VDD_FIT)

with V(R1)(T) = UT ln N (VR1_G0 + VR1_G1 x + VR1_G2 x^2), Vls(T) = UT ln N (VLS_G0 + VLS_G1 x + VLS_G2 x^2), x = (T - T0) / T0, and VSG,DT(T) = VX (1 - T/T0) + VSG0 T/T0 - ETA UT ln(T/T0), temperatures in kelvin and T0 = 300.15 K. N = 8, K = 2/3 (the output leg over the M2 leg, in mirror units) and the resistor ratios are design constants: RS/R1 is (23 units + (32 + code) segments) over 10 units, and R1_RLS is 10 units over 12 level units, each resistor computed at the temperature from its drawn size and the kit's rppd body and contact terms (body 260 Ohm/sq at +170 ppm/C and +0.4 ppm/C^2, contacts 35 Ohm um at -950 ppm/C). They are never fitted, so that a slip in a resistor count or a mirror leg shows as model error. The equations changed with the circuit in one place only: the level-shifted pair sends the level-shift current through the M2 leg as well, so the PTAT term gained R1_RLS Vls(T), with its own three fitted terms, and K and RS/R1 took the new leg and resistor counts. vref is 0 V while en is low (an x or z counts as low) or while vdd is under the minimum supply at the present temperature,

    VDD_MIN(T) = VDD_MIN + VDD_MIN_TC1 (T - T0) + VDD_MIN_TC2 (T - T0)^2

with T and T0 = 27 C in degrees Celsius. After en rises, or vdd comes above VDD_MIN(T) through a change of supply or of temperature, vref stays at 0 V for DELAY_NS and then settles with the time constant TAU_NS.

The model is event-driven. A change of en, vdd or temp_c updates vref at once. Timed updates run only while the output settles. The delay is waited out in one pause and the rise is drawn in 10 ns steps. After ten time constants the output is within 45 ppm of its final value (24 uV at typical), and vref is then set to that value and the steps stop. A settled model therefore wakes the simulator only when an input changes.

The device terms of each corner were fitted by benches/model.py at code 0 in the CI run of commit afc561d, with the core, the OTA and the start-up block extracted, and the model is compared with transistor sweeps at codes -32, 0 and +31. It probes V(R1) (net ns1), Vls (na less g) and VSG,DT (net ns) of the closed-loop circuit at -40, 27 and 85 C on one temperature sweep, takes the line slope from a supply sweep and the delay and time constant from a transient after en rises, and compares the model with a transistor sweep every 5 C. The dropout law is fitted to the minimum supply of the transistors at -25, 27 and 70 C, each found as the minsupply bench finds it (section 4.2), by a DC sweep from 1.32 V down in 1 mV steps read from 0.9 V down. The table below gives the fitted terms. The model's parameter defaults are the typical column to six significant digits, as the bench printed them in ``signoff sim signoff/vref.toml model --corner typical`` on commit 96bca0a, every block extracted, whose fitted terms and rows repeat that CI run, so a chip simulation that sets no parameter gets the typical part.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
     - Unit
   * - VR1_G0, VR1_G1, VR1_G2
     - 1.156, -0.000, 0.110
     - 1.145, 0.002, 0.117
     - 1.165, -0.012, 0.048
     -
   * - VLS_G0, VLS_G1, VLS_G2
     - 1.299, -0.069, 0.072
     - 1.284, -0.056, 0.133
     - 1.309, -0.139, -0.234
     -
   * - VSG_VX, VSG_VSG0
     - 0.371, 0.368
     - 0.408, 0.403
     - 0.325, 0.331
     - V
   * - VSG_ETA
     - 6.49
     - 6.59
     - 6.71
     -
   * - LINE_SLOPE
     - 0.00095
     - 0.00072
     - 0.00179
     - V/V
   * - VDD_FIT
     - 1.2
     - 0.9
     - 1.32
     - V
   * - VDD_MIN
     - 0.6989
     - 0.7278
     - 0.6694
     - V
   * - VDD_MIN_TC1
     - 0.598
     - 0.558
     - 0.622
     - mV/C
   * - VDD_MIN_TC2
     - -0.55
     - -0.35
     - -0.80
     - uV/C^2
   * - DELAY_NS, TAU_NS
     - 5503, 2910
     - 11128, 4950
     - 3542, 2414
     - ns
   * - Largest error, -40 to 85 C, codes -32, 0 and +31
     - 0.29
     - 0.52
     - 1.12
     - mV
   * - Largest chord-slope error, -40 to 85 C, codes -32, 0 and +31
     - 0.27
     - 1.61
     - 0.26
     - uV/C

The model's minimum supply is compared with that of the transistors at -40 and 85 C, where the law extrapolates from its fit. The bench measures the model in the same way as the transistors, on supply sweeps of the compiled model from 0.9 V down in 0.1 mV steps. The table below gives both from the same runs. The project row model_dropout of signoff/vref.toml holds the difference to 2 mV, and the project row model_defaults_dropout holds the model as shipped, compiled with no parameter set, to the typical transistors in the same way.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Minimum supply
     - typical
     - slow_cold
     - fast_hot
     - Unit
   * - Transistors at -40 C
     - 0.6566
     - 0.6892
     - 0.6244
     - V
   * - Model at -40 C
     - 0.6564
     - 0.6889
     - 0.6242
     - V
   * - Transistors at 85 C
     - 0.7313
     - 0.7585
     - 0.7017
     - V
   * - Model at 85 C
     - 0.7317
     - 0.7590
     - 0.7028
     - V
   * - Largest difference
     - 0.38
     - 0.50
     - 1.08
     - mV

The testbench model/tb_vref_model.sv checks the model in Icarus (``make model``, 81 checks, the trim input among them). Besides the output after enable, supply and temperature changes, it checks the dropout law of two sets of terms 0.5 mV either side of it at -40 and 85 C, and it counts the model's updates. The count must stay unchanged over 200 us of quiet after start-up, after a temperature step (which costs exactly one update), below the dropout and with en low.

8 Application notes
===================

The output is unbuffered. It is driven by a cascoded current source into RS (28 units of 6.5 kOhm, 182 kOhm) and the DTMOS, so its source impedance is at least that of RS, and a DC load current moves vref by its product with that impedance. Load it only with a capacitor or a high-impedance input.

The output noise is dominated by flicker noise of the mirror and the PTAT pair up to about 10 kHz. A circuit that needs less noise below 10 Hz must filter the output or average it (section 4.2).

The output is untrimmed at code 0. Mismatch spreads it by 0.99 % (one sigma) at typical, so the process corners and mismatch together span 0.487 to 0.582 V (CI run of commit afc561d).

With en low the supply current at fast_hot is 0.26 uA, through subthreshold leakage of long NMOS whose gates sit at vss (the OTA second stage, the OTA bias and the vcp sink); it was 0.19 uA before the trim decoder and mux were added, and which of the two adds the difference was not examined. The specification sets no limit on it.

After a supply dip with en tied to vdd the start-up block restarts the core once the sense leg has lost its current: a dip from 1.2 V to 0.3 V restarts it, while a dip to 0.6 V does not stop it (dip bench, section 4.2). A user who needs a restart after a shallower brown-out must pulse en low.

9 One-time trim
===============

9.1 Circuit and code
--------------------

The summing resistor is a fixed part RSb of 23 rppd units and a string of 64 segments of 1.2 x 4.5 um (1.02 kOhm at typical). The output leg's current enters the top of the string at vtop, and vref is taken from tap 32 + code through a two-level PMOS mux, eight coarse switches (8u/0.3u) over eight groups of eight fine switches (4u/0.3u), whose n-well sits at vtop. The mux carries no DC current, so the string current does not depend on the code and vref is linear in it up to the segments' mismatch. The decoder (rtl/trim_decoder.sv) turns trim[5:0] into one active-low coarse and one active-low fine select. It holds no register, so an unprogrammed word reads 0, the untrimmed part, and every row of section 4 is judged at code 0. The table below gives the code and its step.

.. list-table::
   :header-rows: 1
   :widths: 45 35 20

   * - Parameter
     - Value
     - Unit
   * - Code
     - -32 to +31, two's complement, 0 untrimmed
     -
   * - Slope step, every sample at the three corners, 0.9 V
     - 3.00 to 3.12
     - uV/C a code
   * - Slope range
     - about -98 to +95
     - uV/C
   * - vtop above vref at code 0, slow_cold, 0.9 V (schematic)
     - 23.8
     - mV
   * - Headroom of the output leg (the worse of its mirror unit and cascode) and of the OTA tail at 0.9 V, slow_cold (schematic)
     - 28.2 and 112
     - mV
   * - On-resistance of the selected switch pair, slow_cold, -40 C, 0.9 V
     - 10.97
     - kOhm
   * - Output shift by the off switches' leakage, fast_hot, 85 C
     - -3.6
     - uV

The step comes from the trim bench in the CI run of commit afc561d, the on-resistance and the leakage from ``signoff sim signoff/vref.toml mux --corner CORNER`` on commit 89ab760, both with the core, the OTA and the start-up block extracted, and the headroom from ``signoff sim signoff/vref.toml stack --corner slow_cold --schematic`` on commit 52ec43e, which also puts the lowest supply of the output leg at 0.808 V there.

9.2 Procedure
-------------

The trim takes two insertions at vdd 0.9 V, at -40 C and at 85 C. At each, vref is read at codes 0 and +31. The part's own step is the difference of the two chords over 31 codes, and the code programmed is the one that brings the chord from -40 to 85 C to zero, rounded to the nearest code. A part whose code falls at -32 or +31 fails. For a bow with one peak a zero chord equalises the ends of the box, so the code is also the flattest one, and no design target enters.

9.3 Trimmed drift
-----------------

The trim bench (benches/trim.py) follows the procedure for the nominal part and 30 fixed-seed mismatch samples at each corner, then sweeps the part from -40 to 85 C every 5 C at the chosen code. From sweeps at codes -32 and +31 it finds the flattest code, and the regret is the chosen code's box over the flattest one's. The table below gives the CI run of commit afc561d (``signoff run signoff/vref.toml``), with every block extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, 31 parts a corner
     - typical
     - slow_cold
     - fast_hot
   * - Chosen code
     - -1 to +2
     - +3 to +6
     - -2 to +3
   * - Untrimmed drift (ppm/C)
     - 48.4 to 56.0
     - 54.0 to 63.6
     - 69.6 to 84.4
   * - Trimmed drift (ppm/C)
     - 48.4 to 50.5
     - 43.8 to 45.7
     - 66.8 to 76.2
   * - Regret (ppm/C)
     - 0
     - 0
     - 0
   * - Bow of the trimmed curve (uV/C^2)
     - -0.84 to -0.82
     - -0.81 to -0.79
     - -1.15 to -1.03

Row trim_regret (at most one step, 5.7 ppm/C) is met. Row trim_drift (at most 40 ppm/C in every sample) is missed at every corner and stands open in signoff/pending. A cap of quadratic coefficient c leaves a box of c (62.5 C)^2 at a zero chord, 48, 43 and 68 ppm/C for the nominal parts, so the bow of VSG,DT alone keeps every corner above 40 ppm/C until the curvature correction. At the crossings ff, 85 C, passives wcs and ss, -40 C, passives bcs the chosen codes stay inside the range (record Trim of the PTAT ratio, section 2). The kit's rppd model has one TC1 and TC2 at every corner and no TC mismatch, so the trimmed figures contain no spread of resistor TC, and any such spread in silicon adds to the drift after trim.

.. figure:: figures/vref_trim.png

   Output against temperature at 0.9 V, at code 0 and at the chosen code, for the nominal part at each corner. The nominal parts at typical and fast_hot choose code 0.

9.4 Decoder
-----------

The decoder is synthesised, placed and routed by the stock OpenROAD flow for ihp-sg13g2 (flow/), and cells/trim_decoder.spice, written by Yosys from the routed netlist, puts its 24 standard cells (108 MOS, 206.8 um2 of cell area) between trim[5:0] and the core's selects in every bench. Signoff simulates those cells from the kit's SPICE netlist, with no layout extracted, so its rows read "met on the schematic" even where the core, the OTA and the start-up block are extracted. The routed decoder has no DRC violation and 10.55 and 8.65 ns of setup and hold slack at the slow Liberty corner, and 11.39 and 8.27 ns at the fast one, under a 5 % derate and a 20 ns virtual clock. At slow_cold, -40 C and 0.9 V every select sits within 0.001 mV of its rail at codes -32, 0 and +31 (``signoff sim signoff/vref.toml selects``). The flow's 200 x 200 um die is a test frame, and the decoder is not yet placed beside the core.
