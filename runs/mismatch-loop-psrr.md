# Mismatch of the loop and the supply rejection

The loop phase margin and the supply rejection at 1 kHz depend on the matching of the OTA input pair, its mirror load and the core mirror, so both were run with 30 mismatch samples at the two extreme sign-off corners, slow_cold (ss, 0.9 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). Every figure in this document comes from transistors with the core, the OTA and the start-up block extracted from their drawn layouts (capacitance only), on commit c143d8f.

Every sample met both rows, and the core was alive in every sample.

## 1 Runs

Each run used the sign-off configuration and is listed with its exact command in the table below. signoff draws sample N with the fixed seed N, so samples 1 to 30 can be repeated one by one. Each command also runs the corner without mismatch, which is given as the nominal figure. Sigma is the standard deviation of the 30 samples.

| Corner    | Bench | Command | Nominal | Least of 30 | Greatest of 30 | Sigma | Result |
|-----------|-------|---------|---------|-------------|----------------|-------|--------|
| slow_cold | loop  | `signoff sim signoff/vref.toml loop --corner slow_cold --samples 30 -j 3` | pm_deg 63.5 | 62.6 | 65.6 | 0.81 | met |
| fast_hot  | loop  | `signoff sim signoff/vref.toml loop --corner fast_hot --samples 30 -j 3` | pm_deg 58.4 | 58.0 | 59.2 | 0.33 | met |
| slow_cold | psrr  | `signoff sim signoff/vref.toml psrr --corner slow_cold --samples 30 -j 3` | psrr_db 56.7 | 55.4 | 58.9 | 0.77 | met |
| fast_hot  | psrr  | `signoff sim signoff/vref.toml psrr --corner fast_hot --samples 30 -j 3` | psrr_db 56.1 | 55.4 | 56.9 | 0.38 | met |

The core current of the samples ranged from 0.698 to 0.780 uA at slow_cold and from 1.19 to 1.27 uA at fast_hot, far above the 0.1 uA below which a run counts as dead.

## 2 Worst samples

The worst sample of each row is given in the table below, with the other figures of that sample.

| Row                       | Limit         | Corner    | Sample | Worst     | Other figures of the sample                | Result |
|---------------------------|---------------|-----------|--------|-----------|--------------------------------------------|--------|
| Loop phase margin         | at least 45   | slow_cold | 13     | 62.6 deg  | fc_khz 450, t_dc_db 67.8, i_core_ua 0.698  | met    |
| Loop phase margin         | at least 45   | fast_hot  | 25     | 58.0 deg  | fc_khz 897, t_dc_db 65.0, i_core_ua 1.27   | met    |
| Supply rejection at 1 kHz | at least 30   | slow_cold | 11     | 55.4 dB   | i_core_ua 0.739                            | met    |
| Supply rejection at 1 kHz | at least 30   | fast_hot  | 13     | 55.4 dB   | i_core_ua 1.19                             | met    |

The lowest phase margin over both corners is 58.0 deg (fast_hot, sample 25), and the lowest supply rejection is 55.4 dB (slow_cold, sample 11, and fast_hot, sample 13).

## 3 Notes

The phase margin and supply rejection rows carry no samples, so the verdict line that `signoff sim` prints for each row judges the nominal run only. The sample figures above were read from the figures that each sample's bench script printed, and are compared with the rows in this document only.

The first run of these commands, on commit 2760f9d, did not give a figure for every sample. At slow_cold the operating point of the loop bench settled at the zero-current solution in samples 4, 5 and 6, and that of the psrr bench in sample 2, so their scripts voided every figure but the core current. In loop sample 23 the operating point was alive (59 mV across R1), but the probe's return ratio was -2720 at 1 mHz, which is positive feedback at DC, so the script refused it. The power-up transients of the same samples (rows mismatch and startup_mismatch of the sign-off run) started and settled, so the fault lay in the operating-point search, which has more than one solution in a self-biased loop. Both benches now start from guesses near the live point (vcp 0.6 V and vgp 0.5 V below vdd, vref at 0.55 V and 80 mV across R1), which gave the figures above and left the nominal figures of the three corners unchanged to three digits. The schematic blocks with estimated wire loads had reached the live point in every sample with the old guesses (commit a905b28, this file's history).

Mismatch moves the phase margin by at most 2.1 deg and the supply rejection by at most 2.2 dB from their nominal values at either corner. The margins to the limits, about 13 deg and 25 dB, are far larger.
