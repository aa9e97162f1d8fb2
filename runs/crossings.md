# Crossings of the voltage reference

The three sign-off corners pair slow transistors with a cold, low supply and fast transistors with a hot, high supply. The specification's ranges (0.9 to 1.32 V, -40 to 85 C, process and passive corners) also allow the crossings below, and each block's shortest bench was run once at each of them. Every figure in this document is from the schematic with the estimated wire loads, on the cells of commit a905b28. The benches and measure.py are those of the same commit.

Every run met every row it was compared with, and the core started in every run.

## 1 Corners

The crossings are defined as corners in runs/crossings.toml, listed in the table below. That file holds the same cells, spice options and benches as the sign-off configuration and includes no locked file, so `signoff sim` can run it at corners that the locked limits do not name. It was checked with `signoff validate runs/crossings.toml`.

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

Each figure was compared with the row of the specification in the table below. The start-up row is the core current that measure.py reads from the voltage across R1, whose nominal value is 1 uA. Below 0.1 uA the core counts as dead and the bench prints no other figure.

| Figure                       | Bench          | Limit                 |
|------------------------------|----------------|-----------------------|
| vref, vref_on                | startup, enable| 0.45 to 0.60 V        |
| settle_us, settle_on_us      | startup, enable| at most 50 us         |
| pm_deg                       | loop           | at least 45 deg       |
| tc_ppm                       | temp, 0.9 V    | at most 200 ppm/C     |
| dip_pct                      | droop          | at most 2 %           |
| i_core_ua                    | every bench    | at least 0.1 uA       |

The OTA bench has no row of its own. Its gain at 1 kHz (a_1khz) and unity-gain frequency (ugf_khz) are given for reference and are judged only by the start-up row.

## 3 Results

The table below lists every run with its exact command, run from the project's root. Each command prints more figures than are shown here. The table keeps those that bear on a row, the supply current and the OTA figures, rounded to three or four digits.

| Corner           | Bench   | Command | Figures | Result |
|------------------|---------|---------|---------|--------|
| ss_cold_bcs_0v9  | startup | `signoff sim runs/crossings.toml startup --corner ss_cold_bcs_0v9 --schematic` | vref 0.578 V, settle_us 21.6, idd_ua 4.94, i_core_ua 0.775 | met |
| ss_cold_bcs_0v9  | ota     | `signoff sim runs/crossings.toml ota --corner ss_cold_bcs_0v9 --schematic` | a_1khz 1045, ugf_khz 912, i_core_ua 0.775 | met |
| ss_cold_bcs_0v9  | loop    | `signoff sim runs/crossings.toml loop --corner ss_cold_bcs_0v9 --schematic` | pm_deg 61.9, fc_khz 758, i_core_ua 0.775 | met |
| ss_cold_bcs_0v9  | temp    | `signoff sim runs/crossings.toml temp --corner ss_cold_bcs_0v9 --schematic` | tc_ppm 94.9, vref_27 0.583 V, i_core_ua 0.775 | met |
| ss_cold_bcs_0v9  | enable  | `signoff sim runs/crossings.toml enable --corner ss_cold_bcs_0v9 --schematic` | vref_on 0.578 V, settle_on_us 12.5, idd_off2_ua 0.00018, i_core_ua 0.775 | met |
| ss_cold_bcs_0v9  | droop   | `signoff sim runs/crossings.toml droop --corner ss_cold_bcs_0v9 --schematic` | dip_pct 0.203, i_core_ua 0.775 | met |
| ss_cold_bcs_1v32 | startup | `signoff sim runs/crossings.toml startup --corner ss_cold_bcs_1v32 --schematic` | vref 0.578 V, settle_us 9.09, idd_ua 5.23, i_core_ua 0.777 | met |
| ss_cold_bcs_1v32 | ota     | `signoff sim runs/crossings.toml ota --corner ss_cold_bcs_1v32 --schematic` | a_1khz 1231, ugf_khz 1019, i_core_ua 0.777 | met |
| ss_cold_bcs_1v32 | loop    | `signoff sim runs/crossings.toml loop --corner ss_cold_bcs_1v32 --schematic` | pm_deg 61.6, fc_khz 851, i_core_ua 0.777 | met |
| ss_cold_bcs_1v32 | enable  | `signoff sim runs/crossings.toml enable --corner ss_cold_bcs_1v32 --schematic` | vref_on 0.578 V, settle_on_us 9.01, idd_off2_ua 0.00069, i_core_ua 0.777 | met |
| ff_hot_bcs_0v9   | startup | `signoff sim runs/crossings.toml startup --corner ff_hot_bcs_0v9 --schematic` | vref 0.498 V, settle_us 3.73, idd_ua 8.21, i_core_ua 1.23 | met |
| ff_hot_bcs_0v9   | ota     | `signoff sim runs/crossings.toml ota --corner ff_hot_bcs_0v9 --schematic` | a_1khz 879, ugf_khz 967, i_core_ua 1.23 | met |
| ff_hot_bcs_0v9   | loop    | `signoff sim runs/crossings.toml loop --corner ff_hot_bcs_0v9 --schematic` | pm_deg 62.5, fc_khz 796, i_core_ua 1.23 | met |
| ff_hot_bcs_0v9   | temp    | `signoff sim runs/crossings.toml temp --corner ff_hot_bcs_0v9 --schematic` | tc_ppm 64.2, vref_27 0.500 V, i_core_ua 0.765 | met |
| ff_hot_bcs_0v9   | droop   | `signoff sim runs/crossings.toml droop --corner ff_hot_bcs_0v9 --schematic` | dip_pct 0.231, i_core_ua 1.23 | met |
| ff_hot_wcs_0v9   | startup | `signoff sim runs/crossings.toml startup --corner ff_hot_wcs_0v9 --schematic` | vref 0.477 V, settle_us 5.65, idd_ua 6.35, i_core_ua 1.15 | met |
| ff_hot_wcs_0v9   | ota     | `signoff sim runs/crossings.toml ota --corner ff_hot_wcs_0v9 --schematic` | a_1khz 648, ugf_khz 645, i_core_ua 1.15 | met |
| ff_hot_wcs_0v9   | loop    | `signoff sim runs/crossings.toml loop --corner ff_hot_wcs_0v9 --schematic` | pm_deg 68.7, fc_khz 544, i_core_ua 1.15 | met |
| ff_hot_wcs_0v9   | temp    | `signoff sim runs/crossings.toml temp --corner ff_hot_wcs_0v9 --schematic` | tc_ppm 139.6, vref_27 0.485 V, i_core_ua 0.730 | met |
| ff_hot_wcs_0v9   | droop   | `signoff sim runs/crossings.toml droop --corner ff_hot_wcs_0v9 --schematic` | dip_pct 0.412, i_core_ua 1.15 | met |
| sf_cold_0v9      | startup | `signoff sim runs/crossings.toml startup --corner sf_cold_0v9 --schematic` | vref 0.512 V, settle_us 11.9, idd_ua 4.42, i_core_ua 0.753 | met |
| sf_cold_0v9      | ota     | `signoff sim runs/crossings.toml ota --corner sf_cold_0v9 --schematic` | a_1khz 910, ugf_khz 767, i_core_ua 0.753 | met |
| sf_cold_0v9      | loop    | `signoff sim runs/crossings.toml loop --corner sf_cold_0v9 --schematic` | pm_deg 64.0, fc_khz 657, i_core_ua 0.753 | met |
| sf_cold_0v9      | temp    | `signoff sim runs/crossings.toml temp --corner sf_cold_0v9 --schematic` | tc_ppm 36.9, vref_27 0.514 V, i_core_ua 0.753 | met |
| sf_cold_0v9      | droop   | `signoff sim runs/crossings.toml droop --corner sf_cold_0v9 --schematic` | dip_pct 0.324, i_core_ua 0.753 | met |
| sf_hot_0v9       | startup | `signoff sim runs/crossings.toml startup --corner sf_hot_0v9 --schematic` | vref 0.514 V, settle_us 5.77, idd_ua 7.24, i_core_ua 1.22 | met |
| sf_hot_0v9       | ota     | `signoff sim runs/crossings.toml ota --corner sf_hot_0v9 --schematic` | a_1khz 830, ugf_khz 787, i_core_ua 1.22 | met |
| sf_hot_0v9       | loop    | `signoff sim runs/crossings.toml loop --corner sf_hot_0v9 --schematic` | pm_deg 64.8, fc_khz 669, i_core_ua 1.22 | met |
| sf_hot_0v9       | temp    | `signoff sim runs/crossings.toml temp --corner sf_hot_0v9 --schematic` | tc_ppm 36.9, vref_27 0.514 V, i_core_ua 0.753 | met |
| sf_hot_0v9       | droop   | `signoff sim runs/crossings.toml droop --corner sf_hot_0v9 --schematic` | dip_pct 0.280, i_core_ua 1.22 | met |
| fs_cold_0v9      | startup | `signoff sim runs/crossings.toml startup --corner fs_cold_0v9 --schematic` | vref 0.551 V, settle_us 12.7, idd_ua 4.43, i_core_ua 0.748 | met |
| fs_cold_0v9      | ota     | `signoff sim runs/crossings.toml ota --corner fs_cold_0v9 --schematic` | a_1khz 908, ugf_khz 768, i_core_ua 0.748 | met |
| fs_cold_0v9      | loop    | `signoff sim runs/crossings.toml loop --corner fs_cold_0v9 --schematic` | pm_deg 64.5, fc_khz 657, i_core_ua 0.748 | met |
| fs_cold_0v9      | temp    | `signoff sim runs/crossings.toml temp --corner fs_cold_0v9 --schematic` | tc_ppm 40.4, vref_27 0.552 V, i_core_ua 0.748 | met |
| fs_cold_0v9      | droop   | `signoff sim runs/crossings.toml droop --corner fs_cold_0v9 --schematic` | dip_pct 0.290, i_core_ua 0.748 | met |
| fs_hot_0v9       | startup | `signoff sim runs/crossings.toml startup --corner fs_hot_0v9 --schematic` | vref 0.550 V, settle_us 6.07, idd_ua 7.16, i_core_ua 1.20 | met |
| fs_hot_0v9       | ota     | `signoff sim runs/crossings.toml ota --corner fs_hot_0v9 --schematic` | a_1khz 797, ugf_khz 777, i_core_ua 1.20 | met |
| fs_hot_0v9       | loop    | `signoff sim runs/crossings.toml loop --corner fs_hot_0v9 --schematic` | pm_deg 65.5, fc_khz 648, i_core_ua 1.20 | met |
| fs_hot_0v9       | temp    | `signoff sim runs/crossings.toml temp --corner fs_hot_0v9 --schematic` | tc_ppm 40.4, vref_27 0.552 V, i_core_ua 0.748 | met |
| fs_hot_0v9       | droop   | `signoff sim runs/crossings.toml droop --corner fs_hot_0v9 --schematic` | dip_pct 0.247, i_core_ua 1.20 | met |

The worst figure of each row over the crossings is given in the table below.

| Row                 | Limit              | Worst        | Corner          |
|---------------------|--------------------|--------------|-----------------|
| Output voltage      | 0.45 to 0.60 V     | 0.477 V      | ff_hot_wcs_0v9  |
| Output voltage      | 0.45 to 0.60 V     | 0.578 V      | ss_cold_bcs_0v9 |
| Settling            | at most 50 us      | 21.6 us      | ss_cold_bcs_0v9 |
| Loop phase margin   | at least 45 deg    | 61.6 deg     | ss_cold_bcs_1v32|
| Drift at 0.9 V      | at most 200 ppm/C  | 139.6 ppm/C  | ff_hot_wcs_0v9  |
| Output dip          | at most 2 %        | 0.412 %      | ff_hot_wcs_0v9  |
| Core current        | at least 0.1 uA    | 0.730 uA     | ff_hot_wcs_0v9  |

## 4 Enable

The enable bench ramps the supply to the corner's VDD in 10 us, holds en low from 100 us to 1.2 ms and then raises it again. At ss, -40 C with bcs passives the reference came back to the same output as after power-up (0.578 V) and settled within 12.5 us at 0.9 V and 9.0 us at 1.32 V. The supply current with en low, averaged from 1.0 to 1.1 ms, was 0.18 nA at 0.9 V and 0.69 nA at 1.32 V. The specification sets no limit on it.

## 5 Runs that were not repeated

The temperature bench sweeps its own temperature from -40 to 85 C, so the corner's temperature has no effect on it. The cold and hot corners of sf and of fs therefore gave the same figures, which is expected. The temperature bench was run at 0.9 V only, as its row requires, and was not run at ss_cold_bcs_1v32.

The droop bench drives its own supply from 1.32 V down to 0.9 V, so the corner's VDD has no effect on it. It was run once for each process, temperature and passive corner, and not again at ss_cold_bcs_1v32, whose deck would be identical to that of ss_cold_bcs_0v9.

## 6 Notes

Every row was met, but three figures lie closer to their limits than at the sign-off corners:

- The drift at ff_hot_wcs_0v9 is 139.6 ppm/C. It meets the 200 ppm/C row and is over the 100 ppm/C stretch row, which gates nothing.
- The output at ff_hot_wcs_0v9 is 0.477 V, 27 mV above the lower limit.
- The output at ss_cold_bcs_0v9 and ss_cold_bcs_1v32 is 0.578 V, 22 mV below the upper limit.

The supply current at ff_hot_bcs_0v9 is 8.21 uA. The 8 uA row applies at the typical corner only, so it is not judged here.

The DC benches (ota, loop, temp) reach their operating point at several corners only after gmin or source stepping. While stepping, the rppd models warn that a terminal voltage exceeds vmax. The final points are on the live branch, with a core current of at least 0.73 uA in every run.

Each run was made twice from the same commit, and both sets of figures were identical.

## 7 Start-up and enable after the output pull-down

Commit 5ba2f68 added an output pull-down to the start-up block (design notes, section 3.3), so the startup and enable benches were run once more at every crossing, on the schematic core with `signoff sim runs/crossings.toml BENCH --corner CORNER --schematic` on commit 22c92ce, whose cells are those of 5ba2f68. Every run met every row it was compared with, as the table below shows.

| Corner           | startup: vref (V), settle_us | enable: vref_on (V), settle_on_us | enable: idd_off2_ua, vref_off_mv |
|------------------|------------------------------|-----------------------------------|----------------------------------|
| ss_cold_bcs_0v9  | 0.578, 21.6                  | 0.578, 15.9                       | 0.00018, 0.00003                 |
| ss_cold_bcs_1v32 | 0.578, 9.09                  | 0.578, 12.3                       | 0.00069, 0.00002                 |
| ff_hot_bcs_0v9   | 0.498, 3.71                  | 0.498, 11.4                       | 0.0868, 0.019                    |
| ff_hot_wcs_0v9   | 0.477, 5.63                  | 0.477, 13.7                       | 0.0868, 0.019                    |
| sf_cold_0v9      | 0.512, 11.8                  | 0.512, 15.0                       | 0.00048, 0.0001                  |
| sf_hot_0v9       | 0.514, 5.73                  | 0.514, 13.3                       | 0.0216, 0.015                    |
| fs_cold_0v9      | 0.551, 12.6                  | 0.551, 16.1                       | 0.00059, 0.00003                 |
| fs_hot_0v9       | 0.550, 6.03                  | 0.550, 14.2                       | 0.0527, 0.0057                   |

The start-up figures agree with section 3 (commit a905b28) to the digits given in vref, and settle_us is shorter by at most 0.1 us, so the wiring changes since that commit and the pull-down leave the power-up as it was. Re-enabling now starts from vref at vss, which lengthens settle_on_us by a few microseconds. The other benches of the crossings (temp, loop, ota, droop) were not run again.
