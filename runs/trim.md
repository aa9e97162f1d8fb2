# Trim of the PTAT ratio

The trim bench (benches/trim.py) trims each part as its production test will: at 0.9 V it reads vref at -40 and 85 C at codes 0 and +31, takes the part's own step from the two chords, and picks the code that brings the chord to zero, rounded to the nearest code. It then sweeps the part from -40 to 85 C every 5 C at that code and prints the box drift. From sweeps at codes -32 and +31, which give every code's curve because vref is linear in the code, it prints the flattest code and the regret, the chosen code's box over the flattest one's. Every figure in this document comes from transistors with the core, the OTA and the start-up block as schematics, because the core's layout with the trim string was not yet drawn.

## 1 Sign-off corners

The table below gives the figures of 30 fixed-seed mismatch samples and the nominal part at each corner, from `signoff sim signoff/vref.toml trim --schematic -j 3` on commit 41329c4 (93 runs). The corner sets process and passives, and the bench sweeps its own temperature at 0.9 V.

| Figure                         | typical             | slow_cold           | fast_hot             |
|--------------------------------|---------------------|---------------------|----------------------|
| Chosen code, nominal           | 0                   | 7                   | 1                    |
| Chosen code, range             | -2 to +3            | +5 to +9            | -3 to +4             |
| Trimmed drift (ppm/C)          | 48.01 to 51.13      | 43.38 to 44.92      | 66.26 to 77.76       |
| Worst trimmed drift, sample    | 13                  | 27                  | 13                   |
| Trimmed drift, nominal (ppm/C) | 49.76               | 44.59               | 71.96                |
| Untrimmed drift (ppm/C)        | 48.8 to 55.2        | 53.5 to 63.1        | 70.0 to 83.7         |
| Worst regret (ppm/C)           | 0                   | 0                   | 0.364 (sample 9)     |
| Chosen code not the flattest   | none                | none                | sample 9 (2 for 1)   |
| vref at 27 C (V)               | 0.5275 to 0.5466    | 0.5656 to 0.5852    | 0.4934 to 0.5109     |
| Step (uV/C a code)             | 2.225 to 2.262      | 2.204 to 2.242      | 2.184 to 2.234       |
| Bow of the trimmed curve (uV/C^2) | -0.848 to -0.815 | -0.809 to -0.794    | -1.167 to -1.037     |
| Largest distance of the trimmed sweep from the linear family (uV) | 76.2 | 62.3 | 82.1      |
| Time a run (s)                 | 2.6 to 13.1, mean 6.8 | 2.9 to 12.5, mean 5.1 | 2.5 to 6.6, mean 3.5 |

Row trim_regret (at most 5.7 ppm/C) is met. Row trim_drift (at most 40 ppm/C) is missed by every sample at every corner. A cap of quadratic coefficient c leaves a box of c (62.5 C)^2 at a zero chord, which is 3.25 mV or 48 ppm/C for the nominal typical part, 43 ppm/C at slow_cold and 68 ppm/C at fast_hot, so the bow alone holds every corner above 40 ppm/C until the curvature correction (architecture, section 10). The distance from the linear family is the segments' mismatch, which moves a tap but hardly its slope.

The time a run is the command's own time, from the start of the bench to the last table, with other simulations loading the 8 cores. Each run is one ngspice session with four temperature sweeps, each from its own operating point at 85 C. The whole run took 2 min 43 s with -j 3.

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
