# Runs of the drawn start-up block

The start-up block is drawn by layout/startup.py, with its output pull-down as three 0.3u/0.13u lv NMOS in series (design notes, section 3.4). The runs below were made on commit d6290ec with `-j 2`, at the sign-off corners typical (tt, 1.2 V, 27 C), slow_cold (ss, 0.9 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). Every run of signoff/vref.toml simulated the core and the start-up block extracted from their drawn layouts (capacitance only) and the OTA as schematic, so signoff marks its rows "met on the schematic". Every run of signoff/startup.toml simulated the extracted start-up block alone.

## 1 Sign-off of the block

`signoff run signoff/startup.toml -j 2` ended in `SIGNOFF PASS startup: 6 passed; not applicable: lef, rebuilt, goals`. Its figures are given in the table below, with those of `python3 layout/rules.py build/layout/startup.gds`.

| Check | Result |
|---|---|
| DRC, kit deck | no violation |
| LVS | match |
| Area (startup.area_um2) | 2383 um2 |
| Extracted wiring (startup.wiring_fF) | 104 fF |
| LU.b, worst distance to a substrate tie | 9.02 um (at most 20) |
| Wide-metal spacing violations | 0 |
| Planted layout fault (one sense-load unit left out) | caught by LVS |

The kick bench drives vgp from vdd down to its operating level while a cascoded copy of one mirror leg feeds na's copy of M1. Its figures, from `signoff sim signoff/startup.toml kick --corner CORNER -j 2`, are given in the table below. Row kick_release holds release_ratio between 0.05 and 0.4.

| Corner | kick_ua | i_release_ua | release_ratio | kick_end_ua |
|---|---|---|---|---|
| typical   | 0.795 | 0.149 | 0.149 | -0.0002 |
| slow_cold | 0.342 | 0.061 | 0.062 | 0.0000 |
| fast_hot  | 0.973 | 0.206 | 0.205 | -0.0060 |

## 2 Reference with the extracted block

The table below gives the figures of `signoff sim signoff/vref.toml BENCH --corner CORNER --samples 0 -j 2` for the benches startup, enable and droop.

| Corner | vref (V) | settle_us | idd_ua | off_us | vref_off_mv | settle_on_us | dip_pct |
|---|---|---|---|---|---|---|---|
| typical   | 0.53415 | 6.67  | 6.08 | 1.01 | 0.00013 | 12.5 | 0.292 |
| slow_cold | 0.56647 | 26.21 | 3.86 | 1.75 | 0.00001 | 19.3 | 0.445 |
| fast_hot  | 0.49882 | 2.27  | 8.55 | 0.98 | 0.0043  | 10.1 | 0.250 |

The settle row is taken at 0.9 V, where the startup bench printed 8.31, 26.21 and 3.75 us, and the supply-current row at typical only (6.08 uA). `signoff sim signoff/vref.toml pulldown --corner fast_hot --samples 0 -j 2` printed a shift of vref of 11.4 uV from one added off pull-down stack, which drew 68.0 pA, an output resistance of 168 kOhm.

The start-up mismatch row was run with `signoff sim signoff/vref.toml startup --samples 30 --corner CORNER --at temp=-40,85 -j 2`. Every one of the 120 samples of each corner started, with vref from 0.5539 to 0.5762 V at slow_cold and from 0.4864 to 0.5078 V at fast_hot (limits 0.45 to 0.60 V). The same runs gave a sigma over mean of 0.75 % at slow_cold and 0.87 % at fast_hot (limit 2 %, which the row judges at typical). With `--at temp` the supply-current row, which signoff judges at typical only, was printed at 85 C too, and at fast_hot it read 8.46 uA there. No row limits that figure.

## 3 Faults check of the reference

`signoff run signoff/vref.toml --only faults -j 2` on the same commit ended in `SIGNOFF PARTIAL vref (not signed off): 1 passed`, with both planted faults caught. The kick fault, now planted in the schematic and the drawn block alike, failed row vref_typical with 0.607 V. The summing-resistor fault failed row model_agreement with 15.5 to 16.0 mV. The clean run inside that check judged every row of vref.toml with the extracted core and start-up block and met each, as the table below gives. The whole `signoff run signoff/vref.toml` was not run.

| Row | Worst | Where |
|---|---|---|
| vref_typical | 0.534 V | typical |
| vref_corners | 0.499 to 0.566 V | fast_hot, slow_cold |
| drift | 64.3 ppm/C | fast_hot |
| line | 0.388 %/V | fast_hot |
| mismatch | 0.78 % | typical, 27 C, 0.9 V |
| startup_mismatch | 0.486 to 0.576 V, 240 samples | fast_hot, slow_cold |
| psrr | 55.9 dB | fast_hot |
| settle | 26.2 us | slow_cold |
| supply_current | 6.08 uA | typical |
| phase_margin | 59.4 deg | fast_hot |
| model_agreement | 0.74 mV | fast_hot |
| droop | 0.44 % | slow_cold |
