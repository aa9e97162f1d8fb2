# Trim of the PTAT ratio

The trim bench (benches/trim.py) trims each part as its production test will: at 0.9 V it reads vref at -40 and 85 C at codes 0 and +31, takes the part's own step from the two chords, and picks the code that brings the chord to zero, rounded to the nearest code. It then sweeps the part from -40 to 85 C every 5 C at that code and prints the box drift. From sweeps at codes -32 and +31, which give every code's curve because vref is linear in the code, it prints the flattest code and the regret, the chosen code's box over the flattest one's. Each table names its netlist: the extracted core, OTA and start-up block, or their schematics.

## 1 Sign-off corners

The table below gives the figures of 30 fixed-seed mismatch samples and the nominal part at each corner, from the trim bench in `signoff run signoff/vref.toml` in the CI run of commit afc561d (93 runs), with the core, the OTA and the start-up block extracted and the decoder's cells from the kit's SPICE netlist. The string has 64 segments of 1.2 x 4.5 um above 23 RSb units. The corner sets process and passives, and the bench sweeps its own temperature at 0.9 V.

| Figure                            | typical          | slow_cold        | fast_hot         |
|-----------------------------------|------------------|------------------|------------------|
| Chosen code, range                | -1 to +2         | +3 to +6         | -2 to +3         |
| Trimmed drift (ppm/C)             | 48.41 to 50.51   | 43.82 to 45.67   | 66.81 to 76.20   |
| Worst trimmed drift, sample       | 4                | 2                | 1                |
| Untrimmed drift (ppm/C)           | 48.4 to 56.0     | 54.0 to 63.6     | 69.6 to 84.4     |
| Worst regret (ppm/C)              | 0                | 0                | 0                |
| vref at 27 C (V)                  | 0.5278 to 0.5495 | 0.5664 to 0.5879 | 0.4931 to 0.5128 |
| Step (uV/C a code)                | 3.072 to 3.122   | 3.057 to 3.111   | 3.003 to 3.080   |
| Bow of the trimmed curve (uV/C^2) | -0.840 to -0.820 | -0.812 to -0.794 | -1.149 to -1.033 |

Row trim_regret (at most 5.7 ppm/C) is met. Row trim_drift (at most 40 ppm/C) is missed by every sample at every corner. A cap of quadratic coefficient c leaves a box of c (62.5 C)^2 at a zero chord, which is 3.25 mV or 48 ppm/C for the nominal typical part, 43 ppm/C at slow_cold and 68 ppm/C at fast_hot, so the bow alone holds every corner above 40 ppm/C until the curvature correction (architecture, section 10). The trimmed sweep departs from the line through the sweeps at codes -32 and +31 by the segments' mismatch, which moves a tap but hardly its slope.

The first string, 0.75 kOhm segments above 24 units and three fixed segments, gave a step of 2.18 to 2.26 uV/C and trimmed drifts of 48.01 to 51.13, 43.38 to 44.92 and 66.26 to 77.76 ppm/C on the schematic (`signoff sim signoff/vref.toml trim --schematic -j 3` on commit 41329c4).

## 2 Crossings

runs/crossings.toml now lists the trim string in the core's schematic, the kit's standard-cell netlist for the trim decoder and the trim bench. The table below gives the figures at the two crossings of the trim budget, from `signoff sim runs/crossings.toml trim --corner CORNER --schematic` (nominal part) and the same command with `--samples 30 -j 3`, both on commit 41329c4.

| Figure                         | ff_hot_wcs_0v9          | ss_cold_bcs_0v9      |
|--------------------------------|-------------------------|----------------------|
| Chosen code, nominal           | 27 (27.49 unrounded)    | -13 (-12.93)         |
| Unrounded code over 30 samples | 22.33 to 31.36, mean 27.49, sigma 2.22 | -14.40 to -10.72, mean -12.68, sigma 1.01 |
| Chosen code over 30 samples    | 22 to 31                | -14 to -11           |
| Samples at an end of the range | 5 and 13 (+31, runs failed) | none             |
| Trimmed drift (ppm/C)          | 80.93 to 98.58, nominal 90.71 | 42.04 to 43.12, nominal 42.05 |
| Untrimmed drift (ppm/C)        | 129.5 to 163.3, nominal 147.75 | 65.2 to 75.4, nominal 71.26 |
| Worst regret (ppm/C)           | 0.452 (sample 12)       | 0                    |
| vref at 27 C (V)               | 0.5004 to 0.5194, nominal 0.5110 | 0.5636 to 0.5817, nominal 0.5740 |
| Step (uV/C a code)             | 2.041 to 2.098          | 2.310 to 2.348       |
| Bow of the trimmed curve (uV/C^2) | -1.465 to -1.253, nominal -1.361 | -0.775 to -0.752, nominal -0.765 |

At the ff, wcs crossing the range does not hold the mismatch spread: two samples choose code +31 and the bench fails them. The step is 2.0 to 2.3 uV/C a code against the 3.0 uV/C of the trim budget, so the range spans about -71 to +68 uV/C (design notes, section 9.3).
