# Bench scripts before and after the split

The figures of every bench were computed once by the single script of commit d020ae1 (benches/measure.py) and once by the per-bench scripts of commit 748ae3f, from the same tables. Each bench ran once at the typical corner with `signoff sim signoff/vref.toml BENCH --corner typical --samples 0` on commit 748ae3f (core extracted, OTA and start-up block schematic; inversion and stack with `--schematic`), and both scripts then read every table that the run wrote. The startup bench also ran its mismatch samples, so its 153 tables include the 30-sample runs of the rows mismatch and startup_mismatch.

The table below gives the outcome for each bench.

| Bench | Tables | Same figures and exit status | Figures at typical (new scripts) |
|---|---|---|---|
| startup   | 153 | 153 | vref 0.53415 V at 1.2 V, settle 8.29 us at 0.9 V, idd 6.077 uA |
| temp      | 2   | 2   | tc_ppm 28.43 at 0.9 V, 26.68 at 0.8 V |
| line      | 1   | 1   | reg_pct_per_v 0.23734 |
| psrr      | 1   | 1   | psrr_db 58.946 |
| loop      | 1   | 1   | pm_deg 61.292, fc_khz 705.07 |
| ota       | 1   | 1   | a_1khz 971.12, ugf_khz 832.94 |
| enable    | 1   | 1   | vref_on 0.53415 V, settle_on_us 12.476 |
| droop     | 1   | 1   | dip_pct 0.28863 |
| minsupply | 1   | 1   | vdd_min_v 0.66447 |
| noise     | 1   | 1   | noise_lf_uv 64.834, noise_hf_uv 125.49 |
| inversion | 1   | 1   | gm_ut_id_m1 0.47563, vds2_ut 6.9747 |
| stack     | 1   | 0   | both exit 1, "the margin never falls through zero in the sweep" |

The stack bench failed in both scripts with the same message, which now names the bench's own script instead of measure.py. That failure is the one that the stack bench's wider sweep (from 1.32 to 0.5 V) removed afterwards. The model bench, which imports the shared reader and the minimum-supply script, ran the same way and printed error_mv 0.32016 and vdd_min 0.66447, as the same run on commit d020ae1 did.
