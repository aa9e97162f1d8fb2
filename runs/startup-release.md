# Runs of the level-armed start-up release

The start-up block now holds its kick on until the sense leg has taken over from its load and vref has passed an arming level, pulls vgp down through a current limit while the kick is on, and empties the output through its pull-down stack while the sense leg is idle (design notes, sections 3.7 to 3.10). The drawn start-up block still holds the earlier circuit, so every run below simulates the schematic of all three blocks (`--schematic`). The runs of the new circuit were made on commit 176c79d, whose cells and benches they use. The runs of the earlier circuit were made on a copy of commit 20d0e4a, with the dip bench of commit 982a19f added to it. The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 0.9 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs).

## 1 Power-up

The table below gives the figures of `signoff sim signoff/vref.toml startup --schematic -j 3` at each corner's own supply and temperature. vref_release, the output at the kick's release, was read again from the same tables by benches/startup.py on commit fca05bc, which added that figure.

| Corner    | vref (V) | settle_us | idd_ua | release_share | vref_release (V) | i_release_ua | i_sense_ua |
|-----------|----------|-----------|--------|---------------|------------------|--------------|------------|
| typical   | 0.53469  | 5.73      | 6.117  | 1.257         | 0.273            | 0.118        | 0.0689     |
| slow_cold | 0.56704  | 11.02     | 3.891  | 1.270         | 0.321            | 0.070        | 0.0362     |
| fast_hot  | 0.49927  | 2.19      | 8.624  | 1.087         | 0.220            | 0.120        | 0.1031     |

At 0.9 V, where row settle is taken, settle_us was 7.35, 11.02 and 3.63 us. The same run met every row of the startup bench, as the table below gives.

| Row              | Limit          | Worst                       | Where                         |
|------------------|----------------|-----------------------------|-------------------------------|
| vref_typical     | 0.45 to 0.60 V | 0.535 V                     | typical                       |
| vref_corners     | 0.45 to 0.60 V | 0.499 to 0.567 V            | fast_hot, slow_cold           |
| mismatch         | at most 2 %    | 0.914 %                     | typical, 27 C, 0.9 V          |
| startup_mismatch | 0.45 to 0.60 V | 0.487 to 0.578 V, 240 values | fast_hot, slow_cold           |
| settle           | at most 50 us  | 11.02 us                    | slow_cold                     |
| supply_current   | at most 8 uA   | 6.117 uA                    | typical                       |
| settle_mismatch  | at most 25 us  | 3.51 to 11.40 us, 120 values | fast_hot 85 C, slow_cold -40 C |

The earlier circuit gives the same mismatch figure, 0.914 %, with `--corner typical --samples 30 --at temp=27 --at vdd=0.9`, so the new devices do not move the output. With `--corner typical --samples 0` it settled in 6.63 us and drew 6.10 uA at typical, against 5.73 us and 6.12 uA. After the release a plain ngspice run read the arming copy XH0 at 20.4, 12.3 and 32.0 nA and the sense leg at 68.9, 36.2 and 103 nA (typical, slow_cold, fast_hot), so the block draws 0.089 uA at typical.

## 2 Settling over mismatch

Both circuits were run with `signoff sim signoff/vref.toml startup --schematic --corner slow_cold,fast_hot --samples 30 --at temp=-40,85 --at vdd=0.9 --seed 1 -j 3`. The table below gives settle_us over the 30 samples of each condition.

| Corner    | Temperature (C) | Earlier circuit        | New circuit            |
|-----------|-----------------|------------------------|------------------------|
| slow_cold | -40             | 18.55 to 27.57, mean 23.36, 8 over 25 us | 10.82 to 11.38, mean 11.06 |
| slow_cold | 85              | 8.33 to 8.67           | 7.99 to 8.27           |
| fast_hot  | -40             | 8.09 to 8.95           | 6.29 to 6.71           |
| fast_hot  | 85              | 3.53 to 3.83           | 3.53 to 3.79           |

With `--at` the supply-current row is also judged at fast_hot, 85 C and 0.9 V, where it read 8.27 uA (8.23 uA for the earlier circuit), so both runs ended with that row missed. The row applies at typical only.

`signoff sim signoff/vref.toml startup --schematic --corner slow_cold --samples 100 --at temp=-40 --at vdd=0.9 --seed 7 -j 3` gave settle_us from 10.60 to 11.39 us, mean 11.01 us and standard deviation 0.15 us. release_share spanned 1.23 to 1.31. In the slowest sample (70020) the core wakes at 9.3 us, while vdd is at 0.74 V, and the sense leg takes over at 9.5 us with vref still at 0.06 V. The kick and the vgp pull-down hold the core near 0.9 uA, 1.3 times its final 0.69 uA, and vref rises at about 0.08 V/us until the kick releases at 13.6 us with vref at 0.32 V. The core then drops to its final current within 1 us without undershoot, and vref approaches 0.557 V on the output pole, entering its 1 % band at 22.4 us. No sample sits near zero current after the ramp.

## 3 Kick bench

The table below gives the figures of `signoff sim signoff/startup.toml kick --schematic -j 3`, which also ran 30 mismatch samples at slow_cold and fast_hot. Rows kick_sense, kick_arm, kick_arm_mismatch and kick_hysteresis were all met.

| Corner    | kick_ua | sense_ratio | arm_v (V) | disarm_v (V) | hysteresis_mv | i_sense_ua |
|-----------|---------|-------------|-----------|--------------|---------------|------------|
| typical   | 0.796   | 0.195       | 0.306     | 0.183        | 122           | 0.069      |
| slow_cold | 0.342   | 0.100       | 0.335     | 0.262        | 73            | 0.056      |
| fast_hot  | 0.974   | 0.256       | 0.255     | 0.116        | 140           | 0.076      |

Over the samples arm_v spanned 0.332 to 0.339 V at slow_cold and 0.251 to 0.259 V at fast_hot, and the hysteresis 71 to 75 mV and 135 to 143 mV. The bench drives vgp through 200 kOhm, so the vgp pull-down raises the leg current while the kick is on, and the level in the bench lies above the 0.22 to 0.32 V at which the kick releases in the power-up of section 1.

## 4 Enable, pull-down and droop

The table below gives the figures of `signoff sim signoff/vref.toml BENCH --schematic -j 2` for the benches enable, pulldown and droop.

| Corner    | off_us | vref_off_mv | idd_off2_ua | settle_on_us | shift_uv | leak_pa | dip_pct |
|-----------|--------|-------------|-------------|--------------|----------|---------|---------|
| typical   | 0.98   | 0.00015     | 0.0064      | 11.98        | 0.13     | 0.71    | 0.274   |
| slow_cold | 1.73   | 0.000014    | 0.00022     | 18.35        | 0.0006   | 0.0038  | 0.422   |
| fast_hot  | 0.95   | 0.0044      | 0.122       | 9.77         | 11.39    | 67.98   | 0.234   |

The earlier circuit gave idd_off2_ua of 0.0056, 0.00019 and 0.109 with the same command, so the new devices add about 13 nA of off current at fast_hot. The output pull-down is the same stack as before, now driven by idle, so the pulldown bench still adds one copy of the only off stack on the output.

## 5 Restart after a supply dip

The dip bench ramps the supply up, lets it fall to 0.3 V from 100 to 110 us, holds it there for 200 us and returns it by 320 us, with en tied to vdd through 10 kOhm. restart_us runs from the start of the return to the last entry of vref into its 1 % band. The table below gives `signoff sim signoff/vref.toml dip --schematic -j 2` for both circuits.

| Corner    | Circuit | vref_before (V) | vref_held (V) | core_share_dip | restart_us |
|-----------|---------|-----------------|---------------|----------------|------------|
| typical   | earlier | 0.53471         | 0.282         | 0.046          | 6.05       |
| typical   | new     | 0.53469         | 0.282         | 0.046          | 6.17       |
| slow_cold | earlier | 0.56705         | 0.304         | 0.0012         | 8.99       |
| slow_cold | new     | 0.56704         | 0.304         | 0.0012         | 9.35       |
| fast_hot  | earlier | 0.49935         | 0.270         | 0.275          | 6.51       |
| fast_hot  | new     | 0.49927         | 0.270         | 0.275          | 6.62       |

The earlier circuit did not fail this bench. At slow_cold and typical its core stops during the dip while the 10 pF holds vref near 0.3 V. vgp, which fell with the supply, lags it as it returns, so the mirror restarts the core before the kick is needed. Its 30 samples at slow_cold, -40 C and 0.9 V (`--samples 30 --at temp=-40 --at vdd=0.9 --seed 1`) restarted in 8.35 to 11.45 us. The new circuit behaves the same, and its kick did not re-arm in these runs. Plain ngspice runs with the supply dropped to 0 V for 200 us re-armed the kick at all three corners and settled 11.9 to 18.4 us after the start of the return, within 0.6 us of the earlier circuit (typical, slow_cold and fast_hot, both on the schematic).

The table below gives the new circuit at the crossings, from `signoff sim runs/crossings.toml dip --schematic -j 2`.

| Corner           | vref_before (V) | vref_held (V) | core_share_dip | restart_us |
|------------------|-----------------|---------------|----------------|------------|
| ss_cold_bcs_0v9  | 0.57837         | 0.303         | 0.0011         | 7.69       |
| ss_cold_bcs_1v32 | 0.57882         | 0.304         | 0.0010         | 8.48       |
| ff_hot_bcs_0v9   | 0.49847         | 0.270         | 0.286          | 8.58       |
| ff_hot_wcs_0v9   | 0.47754         | 0.273         | 0.348          | 8.58       |
| sf_cold_0v9      | 0.51241         | 0.292         | 0.0099         | 10.63      |
| sf_hot_0v9       | 0.51432         | 0.271         | 0.200          | 8.83       |
| fs_cold_0v9      | 0.55133         | 0.295         | 0.0035         | 10.68      |
| fs_hot_0v9       | 0.55018         | 0.270         | 0.079          | 9.58       |

## 6 Planted fault

tests/faults/kick_never_releases.patch still applies to the new cells/startup.spice (with fuzz 1) and to layout/startup.py. Applied by hand with `patch -p1` to a copy of commit 176c79d, `signoff sim signoff/vref.toml startup --schematic --corner typical --samples 0` missed row vref_typical with 0.6077 V and row supply_current with 11.70 uA.

## 7 Not run

No `signoff run` was made, because the drawn start-up block predates this circuit. Its layout lacks the new devices and labels, so the configurations with layout keys cannot simulate the new block until it is redrawn. No extracted run, no crossing of the startup, enable, kick and droop benches and no mismatch run of the enable, pulldown or dip benches on the new circuit was made.
