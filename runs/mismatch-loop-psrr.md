# Mismatch of the loop and the supply rejection

The loop phase margin and the supply rejection at 1 kHz depend on the matching of the OTA input pair, its mirror load and the core mirror, so both were run with 30 mismatch samples at the two extreme sign-off corners, slow_cold (ss, 0.9 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). Every figure in this document is from the schematic with the estimated wire loads, on the cells, benches and measure.py of commit a905b28.

Every sample met both rows, and the core started in every sample.

## 1 Runs

Each run used the sign-off configuration and is listed with its exact command in the table below. signoff draws sample N with the fixed seed N, so samples 1 to 30 can be repeated one by one. Each command also runs the corner without mismatch, which is given as the nominal figure.

| Corner    | Bench | Command | Nominal | Least of 30 | Greatest of 30 | Sigma | Result |
|-----------|-------|---------|---------|-------------|----------------|-------|--------|
| slow_cold | loop  | `signoff sim signoff/vref.toml loop --corner slow_cold --samples 30 --schematic -j 3` | pm_deg 66.9 | 64.4 | 69.1 | 1.1 | met |
| fast_hot  | loop  | `signoff sim signoff/vref.toml loop --corner fast_hot --samples 30 --schematic -j 3` | pm_deg 62.7 | 61.7 | 63.8 | 0.48 | met |
| slow_cold | psrr  | `signoff sim signoff/vref.toml psrr --corner slow_cold --samples 30 --schematic -j 3` | psrr_db 56.5 | 54.8 | 58.5 | 0.95 | met |
| fast_hot  | psrr  | `signoff sim signoff/vref.toml psrr --corner fast_hot --samples 30 --schematic -j 3` | psrr_db 55.9 | 55.0 | 56.7 | 0.46 | met |

The core current of the samples ranged from 0.687 to 0.772 uA at slow_cold and from 1.18 to 1.27 uA at fast_hot, far above the 0.1 uA below which a run counts as dead.

## 2 Worst samples

The worst sample of each row is given in the table below, with the other figures of that sample.

| Row                       | Limit         | Corner    | Sample | Worst     | Other figures of the sample              | Result |
|---------------------------|---------------|-----------|--------|-----------|------------------------------------------|--------|
| Loop phase margin         | at least 45   | slow_cold | 18     | 64.4 deg  | fc_khz 507, t_dc_db 67.8, i_core_ua 0.713 | met    |
| Loop phase margin         | at least 45   | fast_hot  | 14     | 61.7 deg  | fc_khz 891, t_dc_db 64.5, i_core_ua 1.24  | met    |
| Supply rejection at 1 kHz | at least 30   | slow_cold | 18     | 54.8 dB   | i_core_ua 0.713                          | met    |
| Supply rejection at 1 kHz | at least 30   | fast_hot  | 18     | 55.0 dB   | i_core_ua 1.21                           | met    |

The lowest phase margin over both corners is 61.7 deg (fast_hot, sample 14), and the lowest supply rejection is 54.8 dB (slow_cold, sample 18).

## 3 Notes

The phase margin and supply rejection rows carry no samples, so the verdict line that `signoff sim` prints for each row judges the nominal run only. The sample figures above were read from the figures that measure.py printed for each sample, and are compared with the rows in this document only.

Mismatch moves the phase margin by less than 3 deg and the supply rejection by less than 2 dB from their nominal values at either corner. The margins to the limits, about 17 deg and 25 dB, are far larger.
