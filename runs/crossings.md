# Crossings of the voltage reference

The three sign-off corners pair slow transistors with a cold, low supply and fast transistors with a hot, high supply. The specification's ranges (0.9 to 1.32 V, -40 to 85 C, process and passive corners) also allow the crossings below, and each block's benches were run once at each of them, outside CI. Every figure in this document comes from transistors with the core (level-shifted PTAT pair), the OTA and the level-armed start-up block extracted from their drawn layouts (capacitance only). The runs were made on commit 52cb626, whose cells, layouts and benches of these runs the later commits keep.

Every run met every row it was compared with except one: at ss_cold_bcs_1v32 the kick bench's sense take-over share is 0.514, above the 0.4 of row kick_sense (section 4). The core started and restarted in every run. The ota bench, which has no row, settled at a wrong operating point at the three cold crossings at 0.9 V (section 4).

## 1 Corners

The crossings are defined as corners in runs/crossings.toml, listed in the table below. That file holds the same cells, layouts, spice options and benches as the sign-off configuration, plus the stand-alone benches of the OTA (ota_gain) and of the start-up block (kick), and the droop row of the sign-off configuration, whose reason tells signoff that the droop bench drives its own supply. It includes no locked file, so `signoff sim` can run it at corners that the locked limits do not name. It was checked with `signoff validate runs/crossings.toml`.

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
| restart_us                   | dip             | at most 50 us, as the settle row |
| pm_deg                       | loop            | at least 45 deg       |
| tc_ppm                       | temp            | at most 200 ppm/C     |
| dip_pct                      | droop           | at most 2 %           |
| a_1khz                       | ota_gain        | at least 200          |
| sense_ratio                  | kick            | 0.05 to 0.4 (row kick_sense) |
| arm_v                        | kick            | 0.15 to 0.40 V (row kick_arm) |
| hysteresis_mv                | kick            | at least 20 mV (row kick_hysteresis) |
| off_us                       | enable          | at most 1000 us       |
| i_core_ua                    | every bench     | at least 0.1 uA       |

The ota bench (the OTA inside the reference with its inputs opened for AC) and release_share of the startup bench have no row. Their figures are given for reference.

## 3 Results

Each run used `signoff sim runs/crossings.toml startup temp loop ota enable droop dip ota_gain kick -j 4` from the project's root, and the dip bench again with `--at vdip=0.6` (`signoff sim runs/crossings.toml dip --at vdip=0.6 -j 4`). The dip bench ramps the supply up to the crossing's vdd, lowers it to vdip from 100 to 110 us, holds it there for 200 us and brings it back by 320 us, with en tied to vdd through 10 kOhm throughout; restart_us is vref's settling time counted from 310 us, and core_share_dip the least core current during the dip over its settled value. The enable bench holds en low from 101 us to 1.2 ms, the en toggle after a long low. The table below keeps the figures that bear on a row and a few others, rounded to three or four digits, copied from the lines that the runs printed.

| Corner | Bench | Figures | i_core_ua | Result |
|---|---|---|---|---|
| ss_cold_bcs_0v9 | startup | vref 0.578, settle_us 12, idd_ua 5.22, vref_release 0.34, release_share 1.19 | 0.753 | met |
| ss_cold_bcs_0v9 | temp | tc_ppm 72.8, bow_uv_c2 -0.735, vref_27 0.583 | 0.753 | met |
| ss_cold_bcs_0v9 | loop | pm_deg 61.2, fc_khz 538.2 | 0.753 | met |
| ss_cold_bcs_0v9 | ota | a_1khz 0.0109, ugf_khz 0.0111 | 0.753 | no row |
| ss_cold_bcs_0v9 | enable | vref_on 0.578, settle_on_us 21.4, off_us 1.8, idd_off2_ua 0.000234 | 0.753 | met |
| ss_cold_bcs_0v9 | droop | dip_pct 0.67 | 0.753 | met |
| ss_cold_bcs_0v9 | dip, 0.3 V | vref_held 0.298, core_share_dip 0.00256, restart_us 13.3 | 0.753 | met |
| ss_cold_bcs_0v9 | dip, 0.6 V | vref_held 0.541, core_share_dip 0.768, restart_us 9.47 | 0.753 | met |
| ss_cold_bcs_0v9 | ota_gain | a_1khz 679.8, ugf_khz 559.1 | 0.994 | met |
| ss_cold_bcs_0v9 | kick | kick_ua 0.342, sense_ratio 0.247, arm_v 0.304, hysteresis_mv 45.3 | 1.49 | met |
| ss_cold_bcs_1v32 | startup | vref 0.578, settle_us 7.75, idd_ua 5.55, vref_release 0.364, release_share 1.43 | 0.754 | met |
| ss_cold_bcs_1v32 | temp | tc_ppm 74.8, bow_uv_c2 -0.728, vref_27 0.583 | 0.754 | met |
| ss_cold_bcs_1v32 | loop | pm_deg 60, fc_khz 607.8 | 0.754 | met |
| ss_cold_bcs_1v32 | ota | a_1khz 650.9, ugf_khz 518.7 | 0.754 | no row |
| ss_cold_bcs_1v32 | enable | vref_on 0.578, settle_on_us 15.4, off_us 0.94, idd_off2_ua 0.00107 | 0.754 | met |
| ss_cold_bcs_1v32 | droop | dip_pct 0.67 | 0.753 | met |
| ss_cold_bcs_1v32 | dip, 0.3 V | vref_held 0.305, core_share_dip 0.000117, restart_us 16.2 | 0.754 | met |
| ss_cold_bcs_1v32 | dip, 0.6 V | vref_held 0.541, core_share_dip 0.666, restart_us 8.11 | 0.754 | met |
| ss_cold_bcs_1v32 | ota_gain | a_1khz 781.6, ugf_khz 627.6 | 0.998 | met |
| ss_cold_bcs_1v32 | kick | kick_ua 1.12, sense_ratio 0.514, arm_v 0.312, hysteresis_mv 56.1 | 1.49 | sense_ratio not met |
| ff_hot_bcs_0v9 | startup | vref 0.498, settle_us 6, idd_ua 8.13, vref_release 0.225, release_share 1.13 | 1.15 | met |
| ff_hot_bcs_0v9 | temp | tc_ppm 72.3, bow_uv_c2 -1.09, vref_27 0.503 | 0.752 | met |
| ff_hot_bcs_0v9 | loop | pm_deg 62.3, fc_khz 541.8 | 1.15 | met |
| ff_hot_bcs_0v9 | ota | a_1khz 559.0, ugf_khz 490.9 | 1.15 | no row |
| ff_hot_bcs_0v9 | enable | vref_on 0.498, settle_on_us 16.9, off_us 1.28, idd_off2_ua 0.153 | 1.15 | met |
| ff_hot_bcs_0v9 | droop | dip_pct 0.636 | 1.15 | met |
| ff_hot_bcs_0v9 | dip, 0.3 V | vref_held 0.267, core_share_dip 0.439, restart_us 11.4 | 1.15 | met |
| ff_hot_bcs_0v9 | dip, 0.6 V | vref_held 0.478, core_share_dip 0.974, restart_us 4.03 | 1.15 | met |
| ff_hot_bcs_0v9 | ota_gain | a_1khz 474.8, ugf_khz 429.6 | 0.967 | met |
| ff_hot_bcs_0v9 | kick | kick_ua 0.395, sense_ratio 0.174, arm_v 0.173, hysteresis_mv 57.7 | 1.51 | met |
| ff_hot_wcs_0v9 | startup | vref 0.484, settle_us 7.97, idd_ua 6.52, vref_release 0.206, release_share 1.11 | 1.12 | met |
| ff_hot_wcs_0v9 | temp | tc_ppm 145.5, bow_uv_c2 -1.32, vref_27 0.493 | 0.739 | met (over the 100 ppm/C stretch row) |
| ff_hot_wcs_0v9 | loop | pm_deg 69.7, fc_khz 378.1 | 1.12 | met |
| ff_hot_wcs_0v9 | ota | a_1khz 390.5, ugf_khz 333.7 | 2.31 | no row |
| ff_hot_wcs_0v9 | enable | vref_on 0.484, settle_on_us 20, off_us 1.28, idd_off2_ua 0.153 | 1.12 | met |
| ff_hot_wcs_0v9 | droop | dip_pct 1.31 | 1.12 | met |
| ff_hot_wcs_0v9 | dip, 0.3 V | vref_held 0.27, core_share_dip 0.501, restart_us 12.5 | 1.12 | met |
| ff_hot_wcs_0v9 | dip, 0.6 V | vref_held 0.471, core_share_dip 0.963, restart_us 2.77 | 1.12 | met |
| ff_hot_wcs_0v9 | ota_gain | a_1khz 406.1, ugf_khz 356.6 | 0.967 | met |
| ff_hot_wcs_0v9 | kick | kick_ua 0.395, sense_ratio 0.176, arm_v 0.173, hysteresis_mv 57.7 | 1.51 | met |
| sf_cold_0v9 | startup | vref 0.515, settle_us 10.7, idd_ua 4.75, vref_release 0.329, release_share 1.25 | 0.746 | met |
| sf_cold_0v9 | temp | tc_ppm 53.8, bow_uv_c2 -0.765, vref_27 0.518 | 0.746 | met |
| sf_cold_0v9 | loop | pm_deg 64.1, fc_khz 477.2 | 0.746 | met |
| sf_cold_0v9 | ota | a_1khz 0.224, ugf_khz 0.319 | 1.51 | no row |
| sf_cold_0v9 | enable | vref_on 0.515, settle_on_us 21.1, off_us 1.52, idd_off2_ua 0.000623 | 0.746 | met |
| sf_cold_0v9 | droop | dip_pct 1.02 | 0.746 | met |
| sf_cold_0v9 | dip, 0.3 V | vref_held 0.285, core_share_dip 0.034, restart_us 12.2 | 0.746 | met |
| sf_cold_0v9 | dip, 0.6 V | vref_held 0.506, core_share_dip 0.949, restart_us 0.625 | 0.746 | met |
| sf_cold_0v9 | ota_gain | a_1khz 646.4, ugf_khz 529.8 | 0.994 | met |
| sf_cold_0v9 | kick | kick_ua 0.458, sense_ratio 0.271, arm_v 0.299, hysteresis_mv 45.5 | 1.49 | met |
| sf_hot_0v9 | startup | vref 0.516, settle_us 7.75, idd_ua 7.23, vref_release 0.272, release_share 1.14 | 1.15 | met |
| sf_hot_0v9 | temp | tc_ppm 53.8, bow_uv_c2 -0.765, vref_27 0.518 | 0.746 | met |
| sf_hot_0v9 | loop | pm_deg 65.8, fc_khz 458.5 | 1.15 | met |
| sf_hot_0v9 | ota | a_1khz 469.3, ugf_khz 394.6 | 1.15 | no row |
| sf_hot_0v9 | enable | vref_on 0.516, settle_on_us 21.7, off_us 1.49, idd_off2_ua 0.0375 | 1.15 | met |
| sf_hot_0v9 | droop | dip_pct 0.871 | 1.15 | met |
| sf_hot_0v9 | dip, 0.3 V | vref_held 0.267, core_share_dip 0.365, restart_us 11.9 | 1.15 | met |
| sf_hot_0v9 | dip, 0.6 V | vref_held 0.49, core_share_dip 0.971, restart_us 4.78 | 1.15 | met |
| sf_hot_0v9 | ota_gain | a_1khz 440.0, ugf_khz 372.7 | 0.987 | met |
| sf_hot_0v9 | kick | kick_ua 0.364, sense_ratio 0.177, arm_v 0.216, hysteresis_mv 58.7 | 1.5 | met |
| fs_cold_0v9 | startup | vref 0.554, settle_us 11.6, idd_ua 4.78, vref_release 0.288, release_share 1.21 | 0.745 | met |
| fs_cold_0v9 | temp | tc_ppm 63.2, bow_uv_c2 -0.945, vref_27 0.557 | 0.745 | met |
| fs_cold_0v9 | loop | pm_deg 64.2, fc_khz 482.2 | 0.745 | met |
| fs_cold_0v9 | ota | a_1khz 1.22, ugf_khz 1.17 | 1.66 | no row |
| fs_cold_0v9 | enable | vref_on 0.554, settle_on_us 19.2, off_us 1.4, idd_off2_ua 0.00101 | 0.745 | met |
| fs_cold_0v9 | droop | dip_pct 0.896 | 0.745 | met |
| fs_cold_0v9 | dip, 0.3 V | vref_held 0.287, core_share_dip 0.00775, restart_us 11.5 | 0.745 | met |
| fs_cold_0v9 | dip, 0.6 V | vref_held 0.532, core_share_dip 0.935, restart_us 1.82 | 0.745 | met |
| fs_cold_0v9 | ota_gain | a_1khz 652.0, ugf_khz 536.1 | 0.993 | met |
| fs_cold_0v9 | kick | kick_ua 0.378, sense_ratio 0.262, arm_v 0.258, hysteresis_mv 45.9 | 1.49 | met |
| fs_hot_0v9 | startup | vref 0.553, settle_us 8.31, idd_ua 7.2, vref_release 0.223, release_share 1.12 | 1.14 | met |
| fs_hot_0v9 | temp | tc_ppm 63.2, bow_uv_c2 -0.945, vref_27 0.557 | 0.745 | met |
| fs_hot_0v9 | loop | pm_deg 65.9, fc_khz 449.4 | 1.14 | met |
| fs_hot_0v9 | ota | a_1khz 465.4, ugf_khz 394.2 | 1.14 | no row |
| fs_hot_0v9 | enable | vref_on 0.553, settle_on_us 20.4, off_us 1.41, idd_off2_ua 0.0929 | 1.14 | met |
| fs_hot_0v9 | droop | dip_pct 0.801 | 1.14 | met |
| fs_hot_0v9 | dip, 0.3 V | vref_held 0.222, core_share_dip 0.0307, restart_us 15.8 | 1.14 | met |
| fs_hot_0v9 | dip, 0.6 V | vref_held 0.51, core_share_dip 0.97, restart_us 6.28 | 1.14 | met |
| fs_hot_0v9 | ota_gain | a_1khz 445.1, ugf_khz 377.3 | 0.978 | met |
| fs_hot_0v9 | kick | kick_ua 0.298, sense_ratio 0.16, arm_v 0.174, hysteresis_mv 58.6 | 1.5 | met |

The worst figure of each row over the crossings is given in the table below.

| Row                 | Limit              | Worst        | Corner           |
|---------------------|--------------------|--------------|------------------|
| Output voltage      | 0.45 to 0.60 V     | 0.484 V      | ff_hot_wcs_0v9   |
| Output voltage      | 0.45 to 0.60 V     | 0.578 V      | ss_cold_bcs_1v32 |
| Settling            | at most 50 us      | 12.0 us      | ss_cold_bcs_0v9  |
| Settling after en   | at most 50 us      | 21.7 us      | sf_hot_0v9       |
| Restart after a dip to 0.3 V | at most 50 us | 16.2 us  | ss_cold_bcs_1v32 |
| Loop phase margin   | at least 45 deg    | 60.0 deg     | ss_cold_bcs_1v32 |
| Drift               | at most 200 ppm/C  | 145.5 ppm/C  | ff_hot_wcs_0v9   |
| Output dip          | at most 2 %        | 1.31 %       | ff_hot_wcs_0v9   |
| OTA gain at 1 kHz   | at least 200       | 406          | ff_hot_wcs_0v9   |
| Sense take-over share | 0.05 to 0.4      | 0.514, not met | ss_cold_bcs_1v32 |
| Arming level        | 0.15 to 0.40 V     | 0.173 V      | ff_hot_bcs_0v9, ff_hot_wcs_0v9 |
| Hysteresis          | at least 20 mV     | 45.3 mV      | ss_cold_bcs_0v9  |
| Output below 10 mV after en falls | at most 1000 us | 1.80 us | ss_cold_bcs_0v9 |
| Core current        | at least 0.1 uA    | 0.739 uA     | ff_hot_wcs_0v9   |

## 4 Notes

The kick bench's sense take-over share at ss_cold_bcs_1v32 is 0.514, above the upper bound 0.4 of project row kick_sense, which signoff/startup.toml judges at the sign-off corners only (0.255 to 0.342 there). The kick is strongest there (1.12 uA, from the 1.32 V supply), so the sense leg takes over from its load only once the mirror leg carries about half its operating current, where the row's reason asks for 2.5 times margin. The power-up at the same crossing released the kick at 1.43 times the final core current and settled in 7.75 us, so the core still releases the kick, with less margin than the row's reason gives. The figure stands as unmet in signoff/pending (kick_sense_crossing). With the earlier bench, which drove vgp through 200 kOhm, the same crossing had read 0.18 on the earlier start-up block; the 20 kOhm drive of design notes, section 3.17, no longer lets the kick's own vgp pull-down raise the leg current, so the share now reads the take-over against the drive alone.

The ota bench closes the loop at DC through inductors and opens it for AC at the OTA's inputs, so its operating point has more than one solution. At ss_cold_bcs_0v9, sf_cold_0v9 and fs_cold_0v9 it settled at a wrong one (a_1khz 0.011, 0.22 and 1.22, and at the two sf and fs crossings a core current of 1.51 and 1.66 uA against 0.75 uA in every other bench there). The loop bench, which measures the same loop through a Tian probe, gave 61.2, 64.1 and 64.2 deg of phase margin at those crossings, and the ota_gain bench, with the OTA alone, 680, 646 and 652 at 1 kHz. The ota bench has no row; the wrong operating point is a fault of that bench's guesses with the present blocks, not repaired here, and stands in signoff/pending (ota_bench_cold_crossings).

The drift at ff_hot_wcs_0v9 is 145.5 ppm/C. It meets the 200 ppm/C row and is over the 100 ppm/C stretch row, which gates nothing; the diode-connected pair had read 136.5 ppm/C there. The bow of the level-shifted pair (record Drift and bow of the level-shifted reference) is largest at the fast, hot corners.

The temperature bench sweeps its own temperature from -40 to 85 C, and the droop bench drives its own supply from 1.32 V down to 0.9 V, so the cold and hot corners of sf and of fs, and the two ss_cold_bcs corners in the droop bench, give the same figures. The supply current at ff_hot_bcs_0v9 is 8.13 uA. The 8 uA row applies at the typical corner only, so it is not judged here.

## 5 Restart after a supply dip and the en toggle

U6 of the design review asked for a restart after a supply dip with en tied to vdd at slow_cold. The dip bench restarted the core after a dip to 0.3 V at every crossing, in 11.5 to 16.2 us, while the 10 pF still held vref at 0.22 to 0.31 V at the dip's end; the core current fell to 0.01 to 3.4 % of its settled value at the cold crossings and to 3 to 50 % at the hot ones. At the sign-off corners, `signoff sim signoff/vref.toml minsupply noise enable pulldown dip -j 2` on commit 52cb626 gave restart_us 11.9, 16.2 and 11.2 us at typical, slow_cold and fast_hot. A dip to 0.6 V did not stop the core at any crossing (least core current 67 to 97 % of its settled value), and vref settled within 0.6 to 9.5 us of the dip's end. The en toggle after 1.1 ms with en low settled in 15.4 to 21.7 us at the crossings, with the output under 10 mV within 1.8 us of en's fall.

## 6 Earlier records

The same crossings were run on earlier circuits: on the diode-connected pair with every block extracted on commits f8e84b9 and 2760f9d, and before that on the schematic blocks. Those records are in this file's history.
