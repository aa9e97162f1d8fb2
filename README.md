# Aitlow voltage reference

Aitlow is a MOS-only voltage reference for the always-on domain of a power-management chip on IHP SG13G2. It delivers about 0.53 V from a 0.9 to 1.32 V supply, untrimmed, with no junction in its signal path, so it keeps working as the 1.2 V rail droops. A dynamic-threshold PMOS, whose n-well is tied to its gate, gives a source-gate voltage that falls with temperature. A PTAT current from two weakly inverted NMOS at a current-density ratio of 8 adds a rising drop across a summing resistor, and the two slopes cancel. Both devices share one gate node, which sits a level shift below their drains, so that M2 keeps its drain-source voltage at 85 C. A two-stage Miller OTA holds the PTAT pair's drain nodes equal through a low-voltage cascode PMOS mirror. The circuit is hand-written SPICE on sg13_lv devices, rppd resistors and cap_cmim capacitors, and draws about 6 uA. A real-number SystemVerilog model, fitted at each corner, serves chip simulations. doc/datasheet.rst is the datasheet. The three blocks, the core (PTAT pair, mirror, summing resistor and DTMOS), the OTA and the start-up block, are each drawn by one KLayout script with the kit's cells, and every binding run simulates their extracted netlists.

## 1 Block diagram

The diagram below shows the signal flow. Net names are those of the netlists.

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
             power-down switches on vgp, na and vref; the OTA clamps its first stage on enb

## 2 Ports

The reference has the four ports in the table below.

| Port | Direction | Function |
|---|---|---|
| vdd  | supply | 0.9 to 1.32 V, 1.2 V nominal |
| vss  | ground | substrate and ground |
| en   | input  | high enables the reference, at vdd level |
| vref | output | reference voltage, unbuffered, pulled to vss while en is low |

## 3 Results

The table below gives the worst figure of each row over the corners typical (tt, 1.2 V, 27 C), slow_cold (ss, 0.9 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). Every figure comes from transistors with all three blocks extracted from their drawn layouts (capacitance only), made by `signoff run signoff/vref.toml` on commit 629ef87 (runs/signoff-table.md). These figures, the two tables after them and the datasheet describe the drawn design with a diode-connected PTAT pair. The cells now hold the level-shifted pair, and its schematic figures are in the design notes, section 1.6. The core and the OTA are drawn for it (design notes, sections 1.8 and 2.10, whose figures are not yet in these tables), while the start-up layout still draws the former start-up block. The two model rows compare the real-number model, fitted at each corner, with the same circuit.

| Row | Limit | Worst (all blocks extracted) | Where |
|---|---|---|---|
| Output voltage, typical | 0.45 to 0.60 V | 0.535 V | typical |
| Output voltage, every corner | 0.45 to 0.60 V | 0.499 to 0.567 V | fast_hot, slow_cold |
| Temperature drift, 0.9 V | at most 200 ppm/C | 65.6 ppm/C | fast_hot |
| Temperature drift, 0.8 V (stretch) | at most 200 ppm/C | 63.4 ppm/C | fast_hot |
| Temperature drift, tight (stretch) | at most 100 ppm/C | 65.6 ppm/C | fast_hot |
| Line regulation | at most 2 %/V | 0.38 %/V | fast_hot |
| Mismatch sigma over mean, 30 samples | at most 2 % | 0.79 % | typical, 27 C, 0.9 V |
| Start-up of every mismatch sample | 0.45 to 0.60 V | 0.485 to 0.575 V | slow_cold and fast_hot, -40 and 85 C |
| Supply rejection at 1 kHz | at least 30 dB | 56.1 dB | fast_hot |
| Settling after a 10 us ramp to 0.9 V | at most 50 us | 27.6 us | slow_cold |
| Supply current, 1.2 V, 27 C | at most 8 uA | 6.10 uA | typical |
| OTA loop phase margin | at least 45 deg | 58.4 deg | fast_hot |
| Output dip, supply falling 1.32 to 0.9 V in 10 us (own row) | at most 2 % | 0.48 % | slow_cold |
| Model against transistors, -40 to 85 C (model) | at most 2 mV | 0.73 mV | fast_hot |
| Model minimum supply against transistors, -40 and 85 C (own row, model) | at most 2 mV | 1.01 mV | fast_hot |

The start-up block's schematic has since changed. Its kick now releases only once the output has charged past an arming level, and project row settle_mismatch holds every start-up mismatch sample at 0.9 V to 25 us (design notes, sections 3.7 to 3.10). The drawing of the block, the table above and the start-up column below predate that change. The record Runs of the level-armed start-up release gives the schematic runs of the new block. There the slowest of 100 mismatch samples at slow_cold, -40 C and 0.9 V settles in 11.4 us, against 27.6 us for the slowest of 30 with the earlier block, both on the schematic.

Each drawn block is judged by its own configuration, and the core configuration also runs the power-up bench with every block extracted (row vref_core). The table below gives their figures from `signoff run signoff/NAME.toml` on commit 629ef87 (ota, startup) and f8e84b9 (core, same cells and layouts), and from `make rules`.

| Check | core | ota | startup |
|---|---|---|---|
| DRC, kit deck | no violation | no violation | no violation |
| LVS | 60 devices, 7 ports | 14 devices, 7 ports | 25 devices, 8 ports |
| Area (um2) | 9074 | 9020 | 2383 |
| Extracted wiring (fF) | 412 | 334 | 104 |
| LU.b, worst distance to a substrate tie (at most 20 um) | 14.9 um | 17.6 um | 9.0 um |
| Wide-metal spacing violations | 0 | 0 | 0 |
| Own row | vref_core, 0.499 to 0.567 V (limit 0.45 to 0.60 V) | gain at 1 kHz, 806 at worst (limit at least 200) | kick release at 0.062 to 0.205 of the leg current (limit 0.05 to 0.4) |
| Planted layout fault | one R1 unit left out, caught by LVS | one input-pair finger on the other input, caught by LVS | one sense-load unit left out, caught by LVS |
| Verdict | SIGNOFF PASS | SIGNOFF PASS | SIGNOFF PASS |

`signoff run signoff/vref.toml` ends in SIGNOFF PASS with its four planted faults caught. The item ptat_inversion, M1 of the diode-connected pair in moderate inversion, is closed by the level-shifted pair, whose M1 reads gm UT / ID of 0.633 at worst on the schematic (design notes, section 1.6).

`signoff run signoff/NAME.toml --release` was tried on every configuration on commit 71821b6, and each ended in SIGNOFF PASS, with the last lines below.

    SIGNOFF PASS vref: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS ota: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS startup: 6 passed; not applicable: lef, rebuilt, goals

The datasheet (doc/datasheet.rst) gives the figures that no row limits, the curves and the area. runs/crossings.md and runs/mismatch-loop-psrr.md record the crossings and the 30-sample runs of the loop and the supply rejection, all run once outside CI with every block extracted.

## 4 Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, KLayout (with its Python module), Magic, Netgen, Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

The commands below are the whole set-up.

| Command | Action |
|---|---|
| `make` | draws the three blocks, runs the power-up bench at the typical corner and prints vref, settling time and supply current |
| `make layout` | draws each block into build/layout/BLOCK.gds with layout/BLOCK.py (core, ota, startup) |
| `make figures PYTHON=...` | redraws doc/figures/BLOCK_layout.png of each drawn block with layout/plot.py and the datasheet curves with doc/curves.py, which needs a Python with matplotlib |
| `make rules` | measures LU.b and the wide-metal spacing on each drawn block with layout/rules.py |
| `make model` | runs the model's self-checking testbench in Icarus Verilog |
| `make test` | the project's own tests, the rule script, the model testbench, `signoff run` on every configuration in signoff/, then the pending list |

The design benches inversion (gm UT / ID of the PTAT pair, M2's drain-source voltage, the level shift and na) and stack (headroom of the OTA input stack against supply) probe devices, so they run on the schematic blocks, for example `signoff sim signoff/vref.toml inversion --corner fast_hot --schematic`.

The whole of .ci/run, with `make test` inside it, took 8 min 33 s in a fresh clone of commit a66a5d8 with an empty HOME, on a machine with 8 cores, against the 30-minute aim for CI. It ended with the model testbench at 62 passed, 0 failed, the project's tests at 111 passed, 0 failed, and core, ota, startup and vref at SIGNOFF PASS. The vref configuration alone used 47 min of processor time in `signoff run signoff/vref.toml -j 6` on commit 629ef87, so a machine with 2 cores should need about 25 to 30 min (estimate, not run).

## 5 Repository

The folders hold the parts listed below.

| Folder | Content |
|---|---|
| cells | one subcircuit a file: ptat, mirror, ctat, core, ota, startup and the top level vref |
| benches | ngspice testbenches, each with the script beside it that turns its table into figures, table.py, the table reader that they share, and model.py, the command bench that fits and checks the model |
| layout | core.py, ota.py and startup.py, which draw the three blocks, rules.py, which measures two kit rules, and plot.py, which draws doc/figures/BLOCK_layout.png |
| signoff | vref.toml and core.toml with the locked limits that they include, ota.toml and startup.toml for the two blocks alone, and the pending list |
| model | the real-number model, its self-checking testbench and the temperature sweep that model.py runs |
| tests | tests of the bench scripts, model.py, the rule script, the model testbench and the loop bench wiring, test cases and planted faults |
| doc | datasheet, design review, design notes, figures, and curves.py, which draws the datasheet curves |
| runs | recorded results of runs outside CI, and runs/crossings.toml, which holds the crossing corners |
