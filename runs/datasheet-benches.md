# Datasheet benches of the voltage reference

The datasheet reports figures that no row of the specification limits: the minimum operating supply, the output noise, and the behaviour with en low. They come from the design benches minsupply, noise, enable and pulldown of signoff/vref.toml, each run with `signoff sim` at the sign-off corners typical (tt, 1.2 V, 27 C), slow_cold (ss, 0.9 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). The first section gives the runs behind the datasheet, with the level-shifted PTAT pair and every block extracted; it also adds the dip bench. Section 0 keeps the runs of the diode-connected pair with every block extracted, and sections 1 to 4 the earlier runs, made on commit 7fc1ead unless a table names another, with the core extracted and the OTA and the start-up block as schematic. They also describe how each bench works.

Each bench also prints the core current (i_core_ua) from the voltage across R1 (78 kOhm), and its script voids every other figure when that current is below 0.1 uA. The core was alive in every run below.

## Runs of the level-shifted reference

The datasheet's figures come from the runs below, with the level-shifted PTAT pair and the level-armed start-up block, and with the core, the OTA and the start-up block extracted from their drawn layouts (capacitance only). Every figure is rounded to three or four digits and was copied from the lines that the runs printed.

`signoff sim signoff/vref.toml minsupply noise enable pulldown dip -j 2` on commit 52cb626 (minsupply stopped there at slow_cold, design notes, section 7.3), and `signoff sim signoff/vref.toml minsupply -j 3` on commit b9654f3:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| minsupply: vref_0v9 (V), vdd_min_v (V) at the corner's temperature | 0.5384, 0.669 | 0.5705, 0.668 | 0.4980, 0.666 |
| noise: noise_lf_uv, noise_hf_uv (uV rms), noise_1k_nv (nV/sqrt(Hz)), rppd_share_pct (%) | 70.9, 143.0, 1117, 10.5 | 63.8, 128.7, 1008, 10.3 | 77.7, 158.0, 1223, 10.6 |
| enable: idd_off1_ua, idd_off2_ua | 0.0122, 0.00972 | 0.00297, 0.000245 | 0.191, 0.191 |
| enable: vref_off_mv, off_us, vref_on (V), settle_on_us | 0.00013, 1.01, 0.5386, 16.7 | 0.00001, 1.80, 0.5705, 25.5 | 0.0043, 0.97, 0.4987, 13.6 |
| pulldown: shift_uv, leak_pa, r_out_kohm | 0.160, 0.712, 225 | -0.011, 0.0039, (not meaningful at 4 fA) | 13.2, 68.0, 194 |
| dip to 0.3 V: vref_held (V), core_share_dip, restart_us | 0.2748, 0.101, 11.9 | 0.3016, 0.00103, 16.2 | 0.2670, 0.435, 11.2 |
| i_core_ua of every run | 0.956 | 0.739 | 1.15 |

The minimum supply at -40 and 85 C at each corner is the transistors' figure of the model bench, `signoff sim signoff/vref.toml model psrr loop temp line -j 6` on commit 409154b, which sweeps the supply from 1.32 V down in 1 mV steps and reads it as the minsupply bench does: 0.6342 and 0.6961 V at typical, 0.6684 and 0.7243 V at slow_cold, 0.6007 and 0.6661 V at fast_hot.

## 0 Earlier runs with every block extracted (diode-connected pair)

Every run in the tables below was made on commit f8e84b9, with `-j 1` added to the command given, and every figure is rounded to three or four digits.

| Corner    | Temperature (C) | Command | vref_0v9 (V) | vdd_min_v (V) | i_core_ua |
|-----------|-----------------|---------|--------------|---------------|-----------|
| typical   | -40 | `signoff sim signoff/vref.toml minsupply --corner typical --at temp=-40`   | 0.5324 | 0.633 | 0.753 |
| typical   | 85  | `signoff sim signoff/vref.toml minsupply --corner typical --at temp=85`    | 0.5330 | 0.696 | 1.22  |
| slow_cold | -40 | `signoff sim signoff/vref.toml minsupply --corner slow_cold --at temp=-40` | 0.5671 | 0.669 | 0.741 |
| slow_cold | 85  | `signoff sim signoff/vref.toml minsupply --corner slow_cold --at temp=85`  | 0.5649 | 0.721 | 1.20  |
| fast_hot  | -40 | `signoff sim signoff/vref.toml minsupply --corner fast_hot --at temp=-40`  | 0.4965 | 0.599 | 0.767 |
| fast_hot  | 85  | `signoff sim signoff/vref.toml minsupply --corner fast_hot --at temp=85`   | 0.4986 | 0.669 | 1.23  |

| Corner    | Command | noise_lf_uv (uV rms) | noise_hf_uv (uV rms) | noise_1k_nv (nV/sqrt(Hz)) | rppd_share_pct (%) | i_core_ua |
|-----------|---------|------|-------|------|------|-------|
| typical   | `signoff sim signoff/vref.toml noise --corner typical`   | 64.8 | 125.4 | 1007 | 6.71 | 0.991 |
| slow_cold | `signoff sim signoff/vref.toml noise --corner slow_cold` | 56.8 | 111.0 | 886  | 6.71 | 0.741 |
| fast_hot  | `signoff sim signoff/vref.toml noise --corner fast_hot`  | 72.3 | 139.6 | 1121 | 6.63 | 1.23  |

| Corner    | Command | idd_off1_ua | idd_off2_ua | vref_off_mv | off_us | vref_on (V) | settle_on_us | i_core_ua |
|-----------|---------|-------------|-------------|-------------|--------|-------------|--------------|-----------|
| typical   | `signoff sim signoff/vref.toml enable --corner typical`   | 0.00878 | 0.00561  | 0.00013  | 1.01 | 0.5347 | 12.5 | 0.991 |
| slow_cold | `signoff sim signoff/vref.toml enable --corner slow_cold` | 0.00331 | 0.000196 | 0.00001  | 1.76 | 0.5671 | 19.4 | 0.741 |
| fast_hot  | `signoff sim signoff/vref.toml enable --corner fast_hot`  | 0.109   | 0.109    | 0.0043   | 0.98 | 0.4994 | 10.2 | 1.23  |

off_us is the time from en's fall to vref's first fall below 10 mV. The pulldown bench powers two equal references, adds one more off pull-down stack (gate at vss, as enb sits with en high) on the output of one of them, and prints the difference of their outputs (shift_uv), the stack's leakage (leak_pa) and their ratio (r_out_kohm).

| Corner    | Command | vref (V) | shift_uv | leak_pa | r_out_kohm | i_core_ua |
|-----------|---------|----------|----------|---------|------------|-----------|
| typical   | `signoff sim signoff/vref.toml pulldown --corner typical`   | 0.5347 | 0.132   | 0.711   | 185 | 0.991 |
| slow_cold | `signoff sim signoff/vref.toml pulldown --corner slow_cold` | 0.5671 | 0.0007  | 0.0038  | 185 | 0.741 |
| fast_hot  | `signoff sim signoff/vref.toml pulldown --corner fast_hot`  | 0.4994 | 11.4    | 68.0    | 168 | 1.23  |

The highest minimum supply is 0.721 V, at slow_cold and 85 C, 1 mV above the earlier runs of section 1. The noise and the power-down current came out the same as in sections 2 and 3 to the digits given there, except vref_off_mv at fast_hot (0.0043 against 0.0095 mV with the thick-oxide pull-down) and settle_on_us at slow_cold (19.4 against 19.2 us). The stack's own mismatch was not simulated in the pulldown bench, because each of its two references draws its own sample.

## 1 Minimum operating supply

The minsupply bench sweeps the supply source from 0.9 V down to 0.5 V in 1 mV steps, with the supply behind 10 Ohm, en tied to vdd through 10 kOhm and the 10 pF load. The sweep starts on the live branch from the nodesets of the line bench, with vgp set 0.5 V below the 0.9 V supply. vdd_min_v is the highest supply below 0.9 V at which vref leaves a band of 1% around its value at 0.9 V (vref_0v9), interpolated linearly between the two sweep points that straddle the edge. When the output leaves the band more than once, the first exit walking down from 0.9 V counts.

The bench drives its own supply, so the corner's supply does not enter, while its process and passives do. Each corner was run at -40 C and at 85 C with `--at temp`, which signoff writes into the deck as `.temp` (run.sp of each run reads `.temp -40.0` or `.temp 85.0`). The runs are listed in the table below, and each took about 2 s.

| Corner    | Temperature (C) | Command | vref_0v9 (V) | vdd_min_v (V) | i_core_ua |
|-----------|-----------------|---------|--------------|---------------|-----------|
| typical   | -40 | `signoff sim signoff/vref.toml minsupply --corner typical --at temp=-40`   | 0.5319 | 0.632 | 0.751 |
| typical   | 85  | `signoff sim signoff/vref.toml minsupply --corner typical --at temp=85`    | 0.5324 | 0.695 | 1.21  |
| slow_cold | -40 | `signoff sim signoff/vref.toml minsupply --corner slow_cold --at temp=-40` | 0.5665 | 0.669 | 0.738 |
| slow_cold | 85  | `signoff sim signoff/vref.toml minsupply --corner slow_cold --at temp=85`  | 0.5641 | 0.720 | 1.19  |
| fast_hot  | -40 | `signoff sim signoff/vref.toml minsupply --corner fast_hot --at temp=-40`  | 0.4961 | 0.598 | 0.765 |
| fast_hot  | 85  | `signoff sim signoff/vref.toml minsupply --corner fast_hot --at temp=85`   | 0.4980 | 0.669 | 1.23  |

The highest minimum supply is 0.720 V, at slow_cold and 85 C, which leaves 180 mV below the specification's lowest supply of 0.9 V. At every corner the hot end is worse than the cold end. The output leg (vref plus two PMOS drain-source voltages) runs out of headroom first, while the core current falls by at most 10% from 0.9 V down to 0.5 V.

### 1.1 Transient check

A DC sweep follows one solution branch and could miss a drop-out that a real falling supply shows. The sweep was therefore checked once against a slow transient ramp at the corner with the highest figure. The ramp bench (benches/minsupply_ramp.spice, commit 188c693) powers the reference up to 0.9 V, holds it until 200 us and then lowers the supply at 0.2 V/ms to 0.5 V at 2.2 ms, with the same wiring and the same measure.py function. The two runs are compared in the table below.

| Analysis | Commit | Command | vref_0v9 (V) | vdd_min_v (V) |
|----------|--------|---------|--------------|---------------|
| DC sweep | 7fc1ead | `signoff sim signoff/vref.toml minsupply --corner slow_cold --at temp=85` | 0.5641 | 0.7203 |
| Transient ramp | 188c693 | `signoff sim signoff/vref.toml minsupply_ramp --corner slow_cold --at temp=85` | 0.5641 | 0.7200 |

Over the whole ramp from 0.9 V to 0.5 V, the transient output stays within 0.09 mV of the DC curve at the same supply, and the voltage across R1 stays near 90 mV. The ramp shows no drop-out, oscillation or restart that the sweep misses, so the DC sweep is kept as the bench. The ramp run took about 10 s. The ramp deck and its bench entry were removed again in commit 7fc1ead. minsupply.spice is the same in both commits.

## 2 Output noise

The noise bench runs `.noise` of v(vref) with the supply source as input, with the same supply, enable and load wiring as the other benches. A first analysis from 0.1 Hz to 100 kHz at 20 points a decade writes the density spectrum to noise.dat in the run folder (columns frequency and onoise in V/sqrt(Hz), and vr1). measure.py integrates the density squared between the points as a power law, the rule that ngspice itself uses, and prints the noise from 0.1 to 10 Hz (noise_lf_uv), from 10 Hz to 100 kHz (noise_hf_uv) and the density at 1 kHz (noise_1k_nv).

A second analysis from 10 Hz to 100 kHz lists the integrated contribution of every noise source (`print all` of its integrated-noise plot, into noise_sources.txt). rppd_share_pct is the share of the output noise power over that band that comes from the rppd resistors. The bench prints no figure when that share is zero, when no rppd source is found, when the sources do not add up to ngspice's total within 2% in power, or when that total differs from the spectrum's integral over the same band by more than 2%.

The kit's rppd subcircuit holds one r3_cmc element, NR1, so every rppd source reads as n.PATH.nr1_SOURCE. In the extracted core the resistor units are the core's numbered instances (n.xdut.xcore.x2.nr1 and so on, 38 units including the dummies), and in the schematic blocks they are n.xdut.xota.xrz.nr1 and n.xdut.xstartup.xrm.nr1. ngspice also prints one total line for each device, but for OSDI devices (the PSP transistors and r3_cmc) those lines hold wrong values, a third of them larger than the whole output noise. measure.py drops them and adds up the sources.

ngspice's KLU solver refuses `.noise`, so the deck sets `.option sparse`. A copy of the typical run's deck (schematic core) with `klu` added to signoff's options line still ran on Sparse 1.3, while the same copy without `sparse` stopped with "Noise simulation is not (yet) supported with 'option KLU'". Every noise run below logged Sparse 1.3 as its solver. The runs are listed in the table below, and each took about 2 s.

| Corner    | Command | noise_lf_uv (uV rms) | noise_hf_uv (uV rms) | noise_1k_nv (nV/sqrt(Hz)) | rppd_share_pct (%) | i_core_ua |
|-----------|---------|------|-------|------|------|-------|
| typical   | `signoff sim signoff/vref.toml noise --corner typical`   | 64.8 | 125.5 | 1008 | 6.70 | 0.988 |
| slow_cold | `signoff sim signoff/vref.toml noise --corner slow_cold` | 56.8 | 111.1 | 887  | 6.71 | 0.738 |
| fast_hot  | `signoff sim signoff/vref.toml noise --corner fast_hot`  | 72.3 | 139.7 | 1122 | 6.62 | 1.23  |

The rppd resistors make 6.6 to 6.7% of the output noise power from 10 Hz to 100 kHz at the three corners. Nearly all of it is the body thermal noise of the core's R1 and RS units, and the OTA's nulling resistor and the start-up sense resistor add less than 0.02%. The rest comes from the transistors, as flicker noise (about half of the power), channel thermal noise (about a third) and induced gate noise (about a tenth). The two mirror PMOS of the nb leg (gate vgp) alone give about 40% of the power at every corner, followed by the M1 diode, the OTA input pair and the output leg's mirror PMOS. The density is still falling at 100 kHz, where it is about 0.22 uV/sqrt(Hz) at typical.

The typical corner was also run once on the schematic core as a cross-check, as given in the table below.

| Corner  | Core | Command | noise_lf_uv | noise_hf_uv | noise_1k_nv | rppd_share_pct |
|---------|------|---------|------|-------|------|------|
| typical | schematic | `signoff sim signoff/vref.toml noise --corner typical --schematic` | 64.8 | 125.6 | 1008 | 6.71 |

## 3 Power-down current

The enable bench drops en at 100 us and averages the supply current over 110 to 150 us (idd_off1_ua) and over 1.0 to 1.1 ms (idd_off2_ua), and vref over the second window (vref_off_mv). It raises en again at 1.2 ms and measures the settling of vref. The runs on commit 5ba2f68 are listed in the table below, and each took about 24 s.

| Corner    | Command | idd_off1_ua | idd_off2_ua | vref_off_mv | vref_on (V) | settle_on_us | i_core_ua |
|-----------|---------|-------------|-------------|-------------|-------------|--------------|-----------|
| typical   | `signoff sim signoff/vref.toml enable --corner typical`   | 0.00862 | 0.00561  | 0.0002  | 0.5342 | 12.5 | 0.988 |
| slow_cold | `signoff sim signoff/vref.toml enable --corner slow_cold` | 0.00321 | 0.000194 | 0.00002 | 0.5665 | 19.2 | 0.738 |
| fast_hot  | `signoff sim signoff/vref.toml enable --corner fast_hot`  | 0.109   | 0.109    | 0.0095  | 0.4988 | 10.1 | 1.23  |

The power-down current is 5.6 nA at typical and 0.11 uA at fast_hot, through subthreshold leakage of long NMOS whose gates sit at vss (OTA second stage, OTA bias, vcp sink). At slow_cold the current is still falling between the two windows. On commit 7fc1ead, before the output pull-down, the supply currents were the same and vref_on and settle_on_us read 0.5342, 0.5665 and 0.4988 V and 10.8, 14.9 and 9.64 us.

## 4 Not run

The items below were not run.

- The minimum supply was not run at 27 C, nor with mismatch samples, nor at the crossings of runs/crossings.toml.
- The noise was run only at the three corners with their own supply and temperature, without mismatch, and not below 0.1 Hz or above 100 kHz. The rppd share was taken over 10 Hz to 100 kHz only, not over the 0.1 to 10 Hz band.
- The transient check of the minimum supply was run at slow_cold and 85 C only.
- The enable bench was run only at the three corners with their own temperature.
- `signoff run` was not run for the runs of sections 1 to 4. The measure.py tests were run with `python3 tests/run_tests.py` on commit 7fc1ead, and all 71 passed.
