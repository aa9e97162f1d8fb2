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

runs/crossings.toml lists the trim string in the core's schematic, the kit's standard-cell netlist for the trim decoder and the trim bench. The table below gives the figures of 30 fixed-seed mismatch samples at the two crossings of the trim budget, from `signoff sim runs/crossings.toml trim --corner CORNER --samples 30 -j 2` on the cells, layouts and benches of commit 6cea1c5, with the core, the OTA and the start-up block extracted.

| Figure                            | ff_hot_wcs_0v9     | ss_cold_bcs_0v9    |
|-----------------------------------|--------------------|--------------------|
| Unrounded code                    | 16.22 to 23.02     | -10.57 to -7.83    |
| Chosen code                       | 16 to 23           | -11 to -8          |
| Samples at an end of the range    | none               | none               |
| Trimmed drift (ppm/C)             | 81.47 to 97.58     | 42.24 to 43.85     |
| Untrimmed drift (ppm/C)           | 129.1 to 164.2     | 66.7 to 76.7       |
| Worst regret (ppm/C)              | 0.368              | 0.012              |
| vref at 27 C (V)                  | 0.5006 to 0.5218   | 0.5643 to 0.5850   |
| Step (uV/C a code)                | 2.817 to 2.905     | 3.189 to 3.240     |
| Bow of the trimmed curve (uV/C^2) | -1.446 to -1.250   | -0.788 to -0.757   |

At the ff, wcs crossing the chosen codes stay eight codes short of +31. With the first string of 0.75 kOhm segments the step there was 2.04 to 2.10 uV/C, and two of 30 samples chose code +31 and failed (`signoff sim runs/crossings.toml trim --corner ff_hot_wcs_0v9 --samples 30 --schematic -j 3` on commit 41329c4; design notes, section 9.3). The bow at this crossing, -1.25 to -1.45 uV/C^2, leaves 81 to 98 ppm/C after the trim.
