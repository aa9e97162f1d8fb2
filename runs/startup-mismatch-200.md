# Start-up settling over 200 mismatch samples

Design review finding U1 found that the start-up kick released on the supply ramp's capacitive currents at slow_cold, -40 C and 0.9 V, after which the core crept up from near zero current. This record compares the settling of the built start-up before and after the level-armed release, over 200 mismatch samples with the same fixed seed. Both runs simulate the core, the OTA and the start-up block extracted from their drawn layouts (capacitance only), with a 10 us supply ramp to 0.9 V and en tied to vdd through 10 kOhm. settle_us is the time from the end of the ramp until vref stays within 1 % of its final value.

| Circuit | Command | Commit | settle_us least | mean | largest | standard deviation | Slowest sample |
|---|---|---|---|---|---|---|---|
| Diode-connected pair, release on the sense ratio | `signoff sim signoff/vref.toml startup --corner slow_cold --samples 200 --at temp=-40 --at vdd=0.9 --seed 7 -j 2` | 20d0e4a | 18.69 us | 28.49 us | 44.47 us | 4.59 us | 70170 |
| Level-shifted pair, level-armed release | the same command | 5671562 | 13.41 us | 13.73 us | 14.09 us | 0.12 us | 70132 |

The new run met project row settle_mismatch (at most 25 us) in all 200 samples and printed, over the samples, vref 0.5588 to 0.5811 V (mismatch row 0.80 % sigma over mean at this condition), release_share 1.191 to 1.224 (the core current at the kick's release over its final value), vref at the release 0.328 to 0.336 V, and a supply current of 3.87 to 4.53 uA. The nominal sample settled in 13.72 us.

In the slowest sample, 70132, the supply ramp ends at 11 us. The core wakes at about 9.7 us, while vdd is near 0.8 V, and with the kick and the vgp pull-down it runs at 1.0 to 1.3 times its final current from 13 to 15 us (a peak of 2.3 times at 12.2 us), while the output pull-down has let go and vref rises at about 0.08 V/us. The kick releases at 15.4 us with vref at 0.329 V; the core then falls to its final current within 1 us without undershoot, and vref enters its 1 % band on the output pole about 14 us after the ramp's end. No sample sits near zero current after the ramp. These waveform figures were read from the sample's table (startup.dat) with a short Python script that is not part of the project.

The earlier run's slowest sample released its kick in the last microsecond of the ramp and crept up from about 0.15 uA for about 16 us (design review, section 5, U1).
