# Aitlow voltage reference

Aitlow is a MOS-only voltage reference for the always-on domain of a power-management chip on IHP SG13G2. It delivers about 0.54 V from a 0.9 to 1.32 V supply, untrimmed, with no junction in its signal path, so it keeps working as the 1.2 V rail droops. A dynamic-threshold PMOS, whose n-well is tied to its gate, gives a source-gate voltage that falls with temperature. A PTAT current from two weakly inverted NMOS at a current-density ratio of 8 adds a rising drop across a summing resistor, and the two slopes cancel. Both devices share one gate node, which sits a level shift below their drains, so that M2 keeps its drain-source voltage at 85 C. A two-stage Miller OTA holds the PTAT pair's drain nodes equal through a low-voltage cascode PMOS mirror. The circuit is hand-written SPICE on sg13_lv devices, rppd resistors and cap_cmim capacitors, and draws about 6 uA. A real-number SystemVerilog model, fitted at each corner, serves chip simulations. doc/datasheet.rst is the datasheet. The three blocks, the core (PTAT pair, mirror, summing resistor with its trim string and tap mux, and DTMOS), the OTA and the start-up block, are each drawn by one KLayout script with the kit's cells, and every binding run simulates their extracted netlists. A one-time trim of the PTAT ratio, a mode beyond the specification, takes a 6-bit code through a standard-cell decoder; code 0 is the untrimmed part.

## 1 Block diagram

The diagram below shows the signal flow. Net names are those of the netlists.

                         vdd
          +---------------+----------------+------------------+
          |  mirror: three cascoded PMOS legs, gate vgp, cascode gate vcp
          |   o1 (1.5 I)      o2 (1.5 I)          o3 (I)      |
          +------+---------------+--------------------+-------+
        vgp ^    |               |                    vtop
            |    na --RLA-+-RLB--nb                   string, 64 segments  --mux--> vref, 10 pF load
     ota out|    |        g      |                    (taps 0 to 63)        tap 32 + code
            |    M1   Ms (diode) M2 (8 units)         rsb                   (trim[5:0] through
            |    gates of M1, M2 and Ms on g          RSb (23 rppd units)    the decoder)
    inn <---+--- na              |                    ns
    inp <----------------------- nb   R1 (10 units)   |
    bias <-- g                   |                    DTMOS 55u/2u, own n-well,
                                vss                   gate = drain = well = vss
    startup: en inverter (enb), kick into na, cascoded sense leg on vgp and vcp
             with its load on g, arming level on vref, vgp pull-down while kicking,
             power-down switches on vgp, na and vref; the OTA clamps its first stage on enb

## 2 Ports

The reference has the ports in the table below.

| Port | Direction | Function |
|---|---|---|
| vdd  | supply | 0.9 to 1.32 V, 1.2 V nominal |
| vss  | ground | substrate and ground |
| en   | input  | high enables the reference, at vdd level |
| vref | output | reference voltage, unbuffered, pulled to vss while en is low |
| trim[5:0] | input | trim code of the PTAT ratio, two's complement, static, at vdd level; 0 (all low) is the untrimmed part |

## 3 Results

The table below gives the worst figure of each row over the corners typical (tt, 1.2 V, 27 C), slow_cold (ss, 0.9 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs), at trim code 0. Every figure comes from transistors with the core, the OTA and the start-up block extracted from their drawn layouts (capacitance only), made by `signoff run signoff/vref.toml` in the CI run of commit afc561d (runs/signoff-table.md). The trim decoder's standard cells are simulated from the kit's SPICE netlist with no layout extracted, and signoff therefore marks the transistor rows "met on the schematic". The model rows compare the real-number model, fitted at each corner, with the same circuit, and the decoder rows come from its testbench and the stock flow. The table is signoff's own table of that run (build/signoff/vref/spec/table.md), copied unchanged. The project row model_defaults_dropout, which holds the model as shipped (its parameter defaults) to the typical transistors' minimum supply, was added after that run and is not in the table: it reads 0.38249 mV at typical, at most 2 mV (`signoff sim signoff/vref.toml model --corner typical` on commit 334276b, every block extracted). Row trim_drift, a project row of the trim mode, is missed and stands open in signoff/pending, because the bow of the output alone leaves 43 to 68 ppm/C after a perfect slope trim (datasheet, section 9.3).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output voltage, typical corner | at least 0.45, at most 0.6 | 0.53889 | V | typical | 0.53889 | 0.53889 | met on the schematic |
| Output voltage at every corner | at least 0.45, at most 0.6 | 0.57062 | V | slow_cold | 0.49914 | 0.57062 | met on the schematic |
| Temperature drift, box method, -40 to 85 C, VDD 0.9 V | at most 200 | 73.037 | ppm/C | fast_hot vdd=0.9 | 49.174 | 73.037 | met on the schematic |
| Temperature drift at VDD 0.8 V | at most 200 | 78.988 | ppm/C | fast_hot vdd=0.8 | 60.005 | 78.988 | met on the schematic (stretch) |
| Temperature drift at VDD 0.9 V, tight | at most 100 | 73.037 | ppm/C | fast_hot vdd=0.9 | 49.174 | 73.037 | met on the schematic (stretch) |
| Line regulation, VDD 0.9 to 1.32 V | at most 2 | 0.3587 | %/V | fast_hot | 0.12685 | 0.3587 | met on the schematic |
| Output sigma over mean, mismatch, 27 C, VDD 0.9 V | at most 0.02 | 0.0099362 |  | typical temp=27 vdd=0.9, sigma/mean of 30 samples | 0.0099362 | 0.0099362 | met on the schematic |
| Every mismatch sample starts, slow and fast, -40 and 85 C | at least 0.45, at most 0.6 | 0.58186 | V | slow_cold temp=-40 vdd=1.32 sample 22 | 0.48744 | 0.58186 | met on the schematic |
| Supply rejection at 1 kHz | at least 30 | 54.83 | dB | fast_hot | 54.83 | 58.636 | met on the schematic |
| Settling to 1 % after a 10 us ramp to 0.9 V | at most 50 | 16.92 | us | slow_cold vdd=0.9 | 7.5015 | 16.92 | met on the schematic |
| Supply current, typical, 1.2 V, 27 C | at most 8 | 6.3118 | uA | typical temp=27 vdd=1.2 | 6.3118 | 6.3118 | met on the schematic |
| OTA loop phase margin | at least 45 | 61.946 | deg | fast_hot | 61.946 | 67.903 | met on the schematic |
| Model against transistors over temperature | at most 2 | 1.1233 | mV | fast_hot | 0.29262 | 1.1233 | met |
| Output dip, supply falling from 1.32 V to 0.9 V in 10 us | at most 2 | 1.7469 | % | slow_cold | 0.99207 | 1.7469 | met on the schematic |
| Settling of every mismatch sample after a 10 us ramp to 0.9 V, slow and fast, -40 and 85 C | at most 25 | 17.434 | us | slow_cold temp=-40 vdd=0.9 sample 10 | 7.2767 | 17.434 | met on the schematic |
| Model minimum supply against transistors, -40 and 85 C | at most 2 | 1.0814 | mV | fast_hot | 0.38249 | 1.0814 | met |
| Trim decoder testbench, every code | at least 0, at most 0 | 0 | failures | typical | 0 | 0 | met |
| Trim decoder, routed DRC violations | at least 0, at most 0 | 0 |  | typical | 0 | 0 | met |
| Trim decoder setup slack, slow Liberty corner, 5 % derate | at least 0 | 10.552 | ns | typical | 10.552 | 10.552 | met |
| Trim decoder hold slack, slow Liberty corner, 5 % derate | at least 0 | 8.6464 | ns | typical | 8.6464 | 8.6464 | met |
| Trim decoder setup slack, fast Liberty corner, 5 % derate | at least 0 | 11.393 | ns | typical | 11.393 | 11.393 | met |
| Trim decoder hold slack, fast Liberty corner, 5 % derate | at least 0 | 8.2688 | ns | typical | 8.2688 | 8.2688 | met |
| Model chord slope against transistors, -40 to 85 C, trim codes -32, 0 and +31 | at most 2 | 1.614 | uV/C | slow_cold | 0.26423 | 1.614 | met |
| Trimmed drift, box method, -40 to 85 C, VDD 0.9 V, every mismatch sample | at most 40 | 76.2 | ppm/C | fast_hot vdd=0.9 sample 1 | 43.821 | 76.2 | missed |
| Trimmed drift over that of the best code, VDD 0.9 V | at most 5.7 | 0 | ppm/C | typical vdd=0.9 | 0 | 0 | met |

Each drawn block is judged by its own configuration, and the core configuration also runs the power-up bench with every block extracted (row vref_core). The table below gives their figures from the same CI run and from `make rules` (core on commit 3fbb797, whose layout script the later commits keep; ota and startup on commit 5671562).

| Check | core | ota | startup |
|---|---|---|---|
| DRC, kit deck | no violation | no violation | no violation |
| LVS | 222 devices, 24 ports | 14 devices, 7 ports | 49 devices, 9 ports |
| Area (um2) | 20959 | 10195 | 5377 |
| Extracted wiring (fF) | 1171 | 355 | 295 |
| LU.b, worst distance to a substrate tie (at most 20 um) | 17.24 um | 17.6 um | 11.6 um |
| Wide-metal spacing violations | 0 | 0 | 0 |
| Own rows | vref_core, 0.499 to 0.571 V (limit 0.45 to 0.60 V) | gain at 1 kHz, 537 at worst (limit at least 200) | sense take-over 0.255 to 0.342 of the leg current (limit 0.05 to 0.4); arming level 0.178 to 0.304 V, 0.175 V in the lowest of 60 mismatch samples (limit 0.15 to 0.40 V); hysteresis 45 to 65 mV (at least 20) |
| Planted layout fault | one R1 unit left out, caught by LVS | one input-pair finger on the other input, caught by LVS | one sense-load unit left out, caught by LVS |
| Verdict | SIGNOFF PASS | SIGNOFF PASS | SIGNOFF PASS |

In that CI run core, ota and startup ended in SIGNOFF PASS, and vref in SIGNOFF FAIL on one planted fault: rs_two_units_short went uncaught because the model bench's supply deck of the faulted core stopped under the KLU solver at slow_cold, and commit 6cea1c5 solves such a deck once more with Sparse (design notes, section 7.5). The CI run of commit 6cea1c5 ended with core, ota and startup at SIGNOFF PASS and vref at SIGNOFF OPEN, its five planted faults caught and only row trim_drift open, with a vref table equal, figure for figure, to the one above. Three items stand open in signoff/pending: the kick bench's sense take-over share of 0.514 at the crossing ss, -40 C, 1.32 V, above the 0.4 of row kick_sense (design notes, section 3.18), the ota bench's wrong operating point at three cold crossings (design notes, section 2.11), and row trim_drift (datasheet, section 9.3).

The trim decoder (rtl/trim_decoder.sv) is placed and routed by the stock OpenROAD flow, and every bench simulates its routed cells through cells/trim_decoder.spice, which holds 24 cells with 108 MOS and 206.8 um2 of cell area. The table below gives its figures from `signoff sim signoff/vref.toml decoder`, `flow` and `selects --corner CORNER` on commit 87ca6ba. The testbench runs the RTL with the real-number model, the slack comes from OpenSTA on the routed netlist with its extracted parasitics, and the select levels from the schematic of the kit's standard cells.

| Figure | Limit | Value | Source |
|---|---|---|---|
| Testbench failures over the selects of all 64 codes, unknown outputs and the model's rise with the code at -40, 27 and 85 C | 0 | 0 of 382 checks | RTL and model |
| Routed DRC violations | 0 | 0 | routed layout |
| Setup and hold slack, slow Liberty corner (1.08 V, 125 C), 5 % derate, 20 ns virtual clock | at least 0 ns | 10.55 and 8.65 ns | routed layout |
| Setup and hold slack, fast Liberty corner (1.32 V, -40 C), 5 % derate | at least 0 ns | 11.39 and 8.27 ns | routed layout |
| Worst distance of a select from its rail, codes -32, 0 and +31 | no row | 6.6e-6 mV at slow_cold (0.9 V, -40 C), 5.3e-4 mV at typical, 0.041 mV at fast_hot, 0.049 mV at fast_hot and 0.9 V | schematic |

The datasheet (doc/datasheet.rst) gives the figures that no row limits, the curves and the area. In runs/, the records Crossings of the voltage reference, Start-up settling over 200 mismatch samples, and Drift and bow of the level-shifted reference give the eight crossings, the 200-sample start-up run at slow_cold and the drift and bow at each corner, all run once outside CI with every block extracted.

The one-time trim of the PTAT ratio (trim[5:0], two's complement, code 0 untrimmed) came after that CI run, and its string, mux and decoder are simulated as schematics until the core is drawn again. The record Trim of the PTAT ratio in runs/ gives the trim bench at the three corners and two crossings with 30 mismatch samples. The trimmed drift is 43 to 78 ppm/C, above the 40 ppm/C of the project row trim_drift, because the bow of the DTMOS remains until the curvature correction. At the ff, wcs crossing 2 of 30 samples reach the end of the trim range. Both items stand in signoff/pending.

## 4 Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, KLayout (with its Python module), Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with OpenSTA (`sta`), the OpenROAD flow scripts under `$FLOW_HOME` and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

The commands below are the whole set-up.

| Command | Action |
|---|---|
| `make` | draws the three blocks, runs the power-up bench at the typical corner and prints vref, settling time and supply current |
| `make layout` | draws each block into build/layout/BLOCK.gds with layout/BLOCK.py (core, ota, startup) |
| `make figures PYTHON=...` | redraws doc/figures/BLOCK_layout.png of each drawn block with layout/plot.py and the datasheet curves with doc/curves.py, which needs a Python with matplotlib |
| `make rules` | measures LU.b and the wide-metal spacing on each drawn block with layout/rules.py |
| `make model` | runs the model's self-checking testbench in Icarus Verilog |
| `make decoder` | runs the trim decoder's self-checking testbench with the model in Icarus Verilog and prints its failure count |
| `make flow` | places and routes the trim decoder with the stock flow in build/flow and prints its DRC violations, slack at the slow and fast corners, cells and area |
| `make netlist` | runs the flow and writes the routed cells to cells/trim_decoder.spice with Yosys, which is committed |
| `make test` | the project's own tests, the rule script, the model testbench, `signoff run` on every configuration in signoff/, then the pending list |

The design benches inversion (gm UT / ID of the PTAT pair, M2's drain-source voltage, the level shift and na) and stack (headroom of the OTA input stack against supply) probe devices, so they run on the schematic blocks, for example `signoff sim signoff/vref.toml inversion --corner fast_hot --schematic`.

The trim decoder's flow bench, which CI runs with the vref configuration, took 56 s in `signoff sim signoff/vref.toml flow` on commit 87ca6ba with the flow on 3 threads, and its testbench bench 1 s.

The whole of .ci/run, with `make test` inside it, took 39 min 44 s in a fresh clone of commit 6cea1c5 with an empty HOME and no shared folder beside the clone, with exit 0 (the vref configuration took 1489 s for its rows and 561 s for its faults; the model testbench 81 passed, 0 failed, the project's tests 191 passed, 0 failed). The CI run of commit afc561d took 29 min 34 s (1268 s of rows, 267 s of faults). Both ran while other simulations of this work loaded the 8 cores, about two to five runs beside CI's eight, so the time on an idle machine, to set against the 30-minute aim for CI and the 47 min 9 s of the idle run before the trim, was not measured. The startup, temp, line, psrr, loop, droop, model and trim benches solve with KLU (design notes, section 7.5).

## 5 Repository

The folders hold the parts listed below.

| Folder | Content |
|---|---|
| cells | one subcircuit a file: ptat, mirror, ctat, core, ota, startup, trim, the generated trim_decoder and the top level vref |
| benches | ngspice testbenches, each with the script beside it that turns its table into figures, table.py, the table reader that they share, model.py, the command bench that fits and checks the model, trim.py, the command bench that trims each part at -40 and 85 C and sweeps it at the chosen code, and decoder.py, which reads the decoder testbench's log |
| rtl | the trim decoder and its self-checking testbench |
| flow | the stock flow's settings and constraints for the trim decoder, run.sh, which runs it, timing.tcl and figures.py, which give its figures, and spice.tcl, which writes its netlist |
| layout | core.py, ota.py and startup.py, which draw the three blocks, rules.py, which measures two kit rules, and plot.py, which draws doc/figures/BLOCK_layout.png |
| signoff | vref.toml and core.toml with the locked limits that they include, ota.toml and startup.toml for the two blocks alone, and the pending list |
| model | the real-number model, its self-checking testbench and the temperature sweep that model.py runs |
| tests | tests of the bench scripts, model.py, the rule script, the model and decoder testbenches, the flow's figures, the decoder netlist and the loop bench wiring, test cases and planted faults |
| doc | datasheet, design review, design notes, figures, and curves.py, which draws the datasheet curves |
| runs | recorded results of runs outside CI, and runs/crossings.toml, which holds the crossing corners |
