# Crossings of the voltage reference

The three sign-off corners pair slow transistors with a cold, low supply and fast transistors with a hot, high supply. The specification's ranges (0.9 to 1.32 V, -40 to 85 C, process and passive corners) also allow the crossings below, and each block's benches were run once at each of them, outside CI. Every figure in this document comes from transistors with the core, the OTA and the start-up block extracted from their drawn layouts (capacitance only). The runs were made on commit f8e84b9, and the ota bench, whose operating-point guesses were changed after its first run (section 4), on commit 2760f9d. The cells, layouts and other benches are the same in both commits.

Every run met every row it was compared with, and the core started in every run.

## 1 Corners

The crossings are defined as corners in runs/crossings.toml, listed in the table below. That file holds the same cells, layouts, spice options and benches as the sign-off configuration, plus the stand-alone benches of the OTA (ota_gain) and of the start-up block (kick), and includes no locked file, so `signoff sim` can run it at corners that the locked limits do not name. It was checked with `signoff validate runs/crossings.toml`.

| Corner           | Process | VDD (V) | Temperature (C) | res, cap, hbt |
|------------------|---------|---------|-----------------|---------------|
| ss_cold_bcs_0v9  | ss      | 0.9     | -40             | bcs           |
| ss_cold_bcs_1v32 | ss      | 1.32    | -40             | bcs           |
| ff_hot_bcs_0v9   | ff      | 0.9     | 85              | bcs           |
| ff_hot_wcs_0v9   | ff      | 0.9     | 85              | wcs           |
| sf_cold_0v9      | sf      | 0.9     | -40             | typ           |
| sf_hot_0v9       | sf      | 0.9     | 85              | typ           |
| fs_cold_0v9      | fs      | 0.9     | -40             | typ           |
| fs_hot_0v9       | fs      | 0.9     | 85              | typ           |

## 2 Rows

Each figure was compared with the row in the table below. The start-up row is the core current that the bench scripts read from the voltage across R1, whose nominal value is 1 uA. Below 0.1 uA the core counts as dead and the bench prints no other figure. In the ota_gain and kick benches, which hold one block alone, i_core_ua is the current of the mirror leg that the bench builds around the block.

| Figure                       | Bench           | Limit                 |
|------------------------------|-----------------|-----------------------|
| vref, vref_on                | startup, enable | 0.45 to 0.60 V        |
| settle_us, settle_on_us      | startup, enable | at most 50 us         |
| pm_deg                       | loop            | at least 45 deg       |
| tc_ppm                       | temp            | at most 200 ppm/C     |
| dip_pct                      | droop           | at most 2 %           |
| a_1khz                       | ota_gain        | at least 200          |
| release_ratio                | kick            | 0.05 to 0.4           |
| off_us                       | enable          | at most 1000 us       |
| i_core_ua                    | every bench     | at least 0.1 uA       |

The ota bench (the OTA inside the reference with its inputs opened for AC) has no row. Its figures are given for reference.

## 3 Results

Each run used the command `signoff sim runs/crossings.toml BENCH --corner CORNER -j 1` from the project's root, with `--samples 0` for the startup bench. The table below keeps the figures that bear on a row and a few others, rounded to three or four digits.

| Corner | Bench | Figures | i_core_ua | Result |
|---|---|---|---|---|
| ss_cold_bcs_0v9 | startup | vref 0.578 V, settle_us 29.9, idd_ua 4.96 | 0.778 | met |
| ss_cold_bcs_0v9 | temp | tc_ppm 97.09, vref_27 0.583 V | 0.778 | met |
| ss_cold_bcs_0v9 | loop | pm_deg 58, fc_khz 743 | 0.778 | met |
| ss_cold_bcs_0v9 | ota | a_1khz 1041, ugf_khz 893 | 0.778 | met |
| ss_cold_bcs_0v9 | enable | vref_on 0.578 V, settle_on_us 16.2, off_us 1.77, idd_off2_ua 0.00019 | 0.778 | met |
| ss_cold_bcs_0v9 | droop | dip_pct 0.24 | 0.778 | met |
| ss_cold_bcs_0v9 | ota_gain | a_1khz 1140, ugf_khz 1.01e+03 | 1.01 | met |
| ss_cold_bcs_0v9 | kick | kick_ua 0.342, release_ratio 0.058 | 0.991 | met |
| ss_cold_bcs_1v32 | startup | vref 0.579 V, settle_us 9.19, idd_ua 5.25 | 0.78 | met |
| ss_cold_bcs_1v32 | temp | tc_ppm 103, vref_27 0.584 V | 0.78 | met |
| ss_cold_bcs_1v32 | loop | pm_deg 57.4, fc_khz 832 | 0.78 | met |
| ss_cold_bcs_1v32 | ota | a_1khz 1225, ugf_khz 999 | 0.78 | met |
| ss_cold_bcs_1v32 | enable | vref_on 0.579 V, settle_on_us 12.5, off_us 0.937, idd_off2_ua 0.00069 | 0.78 | met |
| ss_cold_bcs_1v32 | droop | dip_pct 0.24 | 0.778 | met |
| ss_cold_bcs_1v32 | ota_gain | a_1khz 1352, ugf_khz 1.12e+03 | 1.01 | met |
| ss_cold_bcs_1v32 | kick | kick_ua 1.12, release_ratio 0.18 | 0.991 | met |
| ff_hot_bcs_0v9 | startup | vref 0.499 V, settle_us 3.73, idd_ua 8.23 | 1.23 | met |
| ff_hot_bcs_0v9 | temp | tc_ppm 65.61, vref_27 0.5 V | 0.767 | met |
| ff_hot_bcs_0v9 | loop | pm_deg 58.5, fc_khz 777 | 1.23 | met |
| ff_hot_bcs_0v9 | ota | a_1khz 879.9, ugf_khz 947 | 1.23 | met |
| ff_hot_bcs_0v9 | enable | vref_on 0.499 V, settle_on_us 11.6, off_us 1.28, idd_off2_ua 0.087 | 1.23 | met |
| ff_hot_bcs_0v9 | droop | dip_pct 0.268 | 1.23 | met |
| ff_hot_bcs_0v9 | ota_gain | a_1khz 706.8, ugf_khz 740 | 1 | met |
| ff_hot_bcs_0v9 | kick | kick_ua 0.393, release_ratio 0.09 | 1 | met |
| ff_hot_wcs_0v9 | startup | vref 0.478 V, settle_us 5.65, idd_ua 6.37 | 1.15 | met |
| ff_hot_wcs_0v9 | temp | tc_ppm 136.5, vref_27 0.485 V | 0.732 | met |
| ff_hot_wcs_0v9 | loop | pm_deg 65.2, fc_khz 536 | 1.15 | met |
| ff_hot_wcs_0v9 | ota | a_1khz 647.5, ugf_khz 636 | 1.15 | met |
| ff_hot_wcs_0v9 | enable | vref_on 0.478 V, settle_on_us 13.8, off_us 1.27, idd_off2_ua 0.087 | 1.15 | met |
| ff_hot_wcs_0v9 | droop | dip_pct 0.471 | 1.15 | met |
| ff_hot_wcs_0v9 | ota_gain | a_1khz 630.5, ugf_khz 618 | 1 | met |
| ff_hot_wcs_0v9 | kick | kick_ua 0.393, release_ratio 0.093 | 1 | met |
| sf_cold_0v9 | startup | vref 0.512 V, settle_us 12.7, idd_ua 4.43 | 0.756 | met |
| sf_cold_0v9 | temp | tc_ppm 38.74, vref_27 0.515 V | 0.756 | met |
| sf_cold_0v9 | loop | pm_deg 60.3, fc_khz 645 | 0.756 | met |
| sf_cold_0v9 | ota | a_1khz 906.8, ugf_khz 754 | 0.756 | met |
| sf_cold_0v9 | enable | vref_on 0.512 V, settle_on_us 15.3, off_us 1.5, idd_off2_ua 0.00048 | 0.756 | met |
| sf_cold_0v9 | droop | dip_pct 0.371 | 0.756 | met |
| sf_cold_0v9 | ota_gain | a_1khz 1100, ugf_khz 959 | 1.01 | met |
| sf_cold_0v9 | kick | kick_ua 0.457, release_ratio 0.079 | 0.994 | met |
| sf_hot_0v9 | startup | vref 0.514 V, settle_us 5.77, idd_ua 7.26 | 1.22 | met |
| sf_hot_0v9 | temp | tc_ppm 38.74, vref_27 0.515 V | 0.756 | met |
| sf_hot_0v9 | loop | pm_deg 60.9, fc_khz 656 | 1.22 | met |
| sf_hot_0v9 | ota | a_1khz 828.2, ugf_khz 773 | 1.22 | met |
| sf_hot_0v9 | enable | vref_on 0.514 V, settle_on_us 13.4, off_us 1.48, idd_off2_ua 0.022 | 1.22 | met |
| sf_hot_0v9 | droop | dip_pct 0.326 | 1.22 | met |
| sf_hot_0v9 | ota_gain | a_1khz 733.3, ugf_khz 658 | 1.01 | met |
| sf_hot_0v9 | kick | kick_ua 0.363, release_ratio 0.067 | 1 | met |
| fs_cold_0v9 | startup | vref 0.551 V, settle_us 13.8, idd_ua 4.44 | 0.75 | met |
| fs_cold_0v9 | temp | tc_ppm 39.15, vref_27 0.553 V | 0.75 | met |
| fs_cold_0v9 | loop | pm_deg 60.7, fc_khz 644 | 0.75 | met |
| fs_cold_0v9 | ota | a_1khz 903.9, ugf_khz 755 | 0.75 | met |
| fs_cold_0v9 | enable | vref_on 0.551 V, settle_on_us 16.4, off_us 1.37, idd_off2_ua 0.00059 | 0.75 | met |
| fs_cold_0v9 | droop | dip_pct 0.333 | 0.75 | met |
| fs_cold_0v9 | ota_gain | a_1khz 1098, ugf_khz 966 | 1.01 | met |
| fs_cold_0v9 | kick | kick_ua 0.378, release_ratio 0.079 | 0.992 | met |
| fs_hot_0v9 | startup | vref 0.55 V, settle_us 6.09, idd_ua 7.18 | 1.2 | met |
| fs_hot_0v9 | temp | tc_ppm 39.15, vref_27 0.553 V | 0.75 | met |
| fs_hot_0v9 | loop | pm_deg 61.5, fc_khz 635 | 1.2 | met |
| fs_hot_0v9 | ota | a_1khz 795.8, ugf_khz 763 | 1.2 | met |
| fs_hot_0v9 | enable | vref_on 0.55 V, settle_on_us 14.4, off_us 1.4, idd_off2_ua 0.053 | 1.2 | met |
| fs_hot_0v9 | droop | dip_pct 0.29 | 1.2 | met |
| fs_hot_0v9 | ota_gain | a_1khz 708.8, ugf_khz 660 | 1 | met |
| fs_hot_0v9 | kick | kick_ua 0.298, release_ratio 0.068 | 1 | met |

The worst figure of each row over the crossings is given in the table below.

| Row                 | Limit              | Worst        | Corner           |
|---------------------|--------------------|--------------|------------------|
| Output voltage      | 0.45 to 0.60 V     | 0.478 V      | ff_hot_wcs_0v9   |
| Output voltage      | 0.45 to 0.60 V     | 0.579 V      | ss_cold_bcs_1v32 |
| Settling            | at most 50 us      | 29.9 us      | ss_cold_bcs_0v9  |
| Settling after en   | at most 50 us      | 16.4 us      | fs_cold_0v9      |
| Loop phase margin   | at least 45 deg    | 57.4 deg     | ss_cold_bcs_1v32 |
| Drift               | at most 200 ppm/C  | 136.5 ppm/C  | ff_hot_wcs_0v9   |
| Output dip          | at most 2 %        | 0.471 %      | ff_hot_wcs_0v9   |
| OTA gain at 1 kHz   | at least 200       | 631          | ff_hot_wcs_0v9   |
| Kick release        | 0.05 to 0.4        | 0.058, 0.178 | ss_cold_bcs_0v9, ss_cold_bcs_1v32 |
| Output below 10 mV after en falls | at most 1000 us | 1.77 us | ss_cold_bcs_0v9 |
| Core current        | at least 0.1 uA    | 0.732 uA     | ff_hot_wcs_0v9   |

## 4 Notes

The ota bench stopped at ss_cold_bcs_0v9 in its first run, with "the gain never falls through unity". Its operating point had landed on a high-current solution (0.42 V across R1 instead of about 80 mV), where the OTA input stack has no headroom and the gain stays below 0.03. The bench closes the loop at DC through inductors, so its operating point has more than one solution, and gmin stepping from guesses of v(vgp) = 0.7 V and v(vcp) = 0.45 V reached the wrong one with the extracted blocks, while the schematic blocks reached the right one. The bench now starts from the guesses of the loop bench (na and nb at 0.3 V, vcp at 0.3 V, vgp 0.5 V below vdd), and gave a_1khz 1041 there. The startup, loop and enable benches at the same crossing, which do not depend on that guess, were alive and met their rows. The ota bench was run again at all eight crossings and at the three sign-off corners (typical 967, slow_cold 733, fast_hot 1026). The loop bench, whose guesses were moved nearer the live point for the mismatch runs (runs/mismatch-loop-psrr.md, section 3), was run again at all eight crossings on commit c143d8f, and every phase margin came out the same to three digits as in the table above.

Three figures lie closer to their limits than at the sign-off corners:

- The drift at ff_hot_wcs_0v9 is 136.5 ppm/C. It meets the 200 ppm/C row and is over the 100 ppm/C stretch row, which gates nothing. The drift at the ss_cold_bcs crossings is 97 and 103 ppm/C.
- The output at ff_hot_wcs_0v9 is 0.478 V, 28 mV above the lower limit.
- The output at ss_cold_bcs_0v9 and ss_cold_bcs_1v32 is 0.578 and 0.579 V, 21 mV below the upper limit.

The kick release at ss_cold_bcs_0v9 is 0.058, near the lower bound of 0.05 of its project row, because the kick itself is weakest there (0.34 uA). The stand-alone kick bench feeds the nominal 1 uA into its M1 copy at every corner.

The temperature bench sweeps its own temperature from -40 to 85 C, and the droop bench drives its own supply from 1.32 V down to 0.9 V, so the cold and hot corners of sf and of fs, and the two ss_cold_bcs corners in the droop bench, give the same figures. The supply current at ff_hot_bcs_0v9 is 8.23 uA. The 8 uA row applies at the typical corner only, so it is not judged here.

The dip bench (restart after a supply dip with en tied to vdd) was added to runs/crossings.toml after these runs, together with a new start-up block. Its runs at the crossings, on the schematic of every block, are in the record Runs of the level-armed start-up release, section 5.

## 5 Earlier records

The same crossings were run on the schematic blocks with estimated wire loads on commit a905b28, and the startup and enable benches again on commit 22c92ce after the first output pull-down. Those records are in this file's history. Every run met its rows there too.
