# Drift and bow of the level-shifted reference

The curvature correction that follows the trim (architecture, section 10) is to be sized from the bow of the kept design. The table below gives the temp bench's figures at each sign-off corner, from `signoff sim signoff/vref.toml model psrr loop temp line -j 6` on commit 409154b, with the core, the OTA and the start-up block extracted from their drawn layouts (capacitance only). The bench sweeps the temperature from -40 to 85 C in 5 C steps at the corner's process and passives. tc_ppm is the box drift, and bow_uv_c2 is the quadratic coefficient of a least-squares fit of vref against temperature. The row drift is judged at 0.9 V and the stretch row drift_0v8 at 0.8 V.

| Corner    | Supply (V) | tc_ppm (ppm/C) | bow_uv_c2 (uV/C^2) | vr1_mv at 27 C | vref_27 (V) |
|-----------|------------|----------------|--------------------|----------------|-------------|
| typical   | 0.9        | 48.949         | -0.82317           | 62.118         | 0.53834     |
| slow_cold | 0.9        | 55.081         | -0.79485           | 61.575         | 0.57276     |
| fast_hot  | 0.9        | 72.274         | -1.0945            | 62.614         | 0.50252     |
| typical   | 0.8        | 51.969         | -0.85108           | 62.101         | 0.53815     |
| slow_cold | 0.8        | 63.484         | -0.84641           | 61.556         | 0.57243     |
| fast_hot  | 0.8        | 75.077         | -1.1124            | 62.599         | 0.50239     |

The same runs met rows drift (at most 200 ppm/C), drift_100ppm (stretch, at most 100 ppm/C) and drift_0v8 (stretch, at most 200 ppm/C). The diode-connected pair had drifted by 29.8, 40.6 and 65.6 ppm/C at 0.9 V with all blocks extracted (`signoff run signoff/vref.toml` on commit 629ef87), because its moderately inverted M1 made V(R1) super-PTAT and cancelled part of the DTMOS bow; the weakly inverted pair loses that, as design review finding U2 expected. No mismatch sample was swept in temperature.
