<!-- written by study/collect.py (make study_inputs) -->

Each CORNER.txt holds the figures that the model bench printed at that corner, copied as printed, with its command in the first line. The process runs (tt, ss_nominal, ff_nominal) are at 27 C and 1.8 V with typical passives, the tt_* runs are tt at the ends of the temperature and supply range, and ss_cold and ff_hot are the signoff corners, which the study rebuilds as a check. The res_* runs are tt at 1.8 V with resistors and capacitors both high or both low, at 27 C (nominal), 125 C (hot) and -40 C (cold), and the last five are the crossings of sweeps/crossings.toml.

| Run | model_fosc (%) | model_fosc2 (%) | model_ratio (%) | model_f3db (%) | f3db, transistors (MHz) |
|---|---|---|---|---|---|
| tt | 0.096 | -0.266 | 0.363 | -0.374 | 0.99005 |
| ss_nominal | 0.097 | -0.265 | 0.363 | -0.367 | 0.99335 |
| ff_nominal | 0.093 | -0.263 | 0.357 | -0.369 | 0.98647 |
| tt_cold_low_supply | 0.011 | -0.417 | 0.430 | -0.425 | 1.01760 |
| tt_cold | 0.063 | -0.363 | 0.427 | -0.393 | 1.01792 |
| tt_cold_high_supply | 0.088 | -0.316 | 0.405 | -0.369 | 1.01772 |
| tt_low_supply | 0.061 | -0.306 | 0.368 | -0.401 | 0.98991 |
| tt_high_supply | 0.118 | -0.240 | 0.359 | -0.359 | 0.98991 |
| tt_hot_low_supply | 0.089 | -0.194 | 0.284 | -0.374 | 0.93501 |
| tt_hot | 0.114 | -0.169 | 0.283 | -0.355 | 0.93523 |
| tt_hot_high_supply | 0.133 | -0.152 | 0.285 | -0.345 | 0.93519 |
| ss_cold | -0.038 | -0.423 | 0.386 | -0.447 | 0.79890 |
| ff_hot | 0.132 | -0.140 | 0.273 | -0.353 | 1.23434 |
| res_high_nominal | 0.094 | -0.257 | 0.352 | -0.365 | 0.77555 |
| res_low_nominal | 0.096 | -0.274 | 0.371 | -0.385 | 1.31153 |
| res_high_hot | 0.111 | -0.172 | 0.283 | -0.349 | 0.73262 |
| res_low_hot | 0.115 | -0.161 | 0.277 | -0.366 | 1.23893 |
| res_high_cold | 0.062 | -0.344 | 0.407 | -0.379 | 0.79740 |
| res_low_cold | 0.063 | -0.375 | 0.439 | -0.403 | 1.34843 |
| slow_hot | 0.086 | -0.202 | 0.288 | -0.361 | 0.73489 |
| fast_hot_low_supply | 0.087 | -0.187 | 0.274 | -0.385 | 1.23422 |
| fast_cold | 0.084 | -0.334 | 0.419 | -0.375 | 1.34312 |
| slow_passives_low | -0.085 | -0.500 | 0.417 | -0.508 | 1.35013 |
| fast_passives_high | 0.125 | -0.151 | 0.277 | -0.337 | 0.72983 |

resistor_unit.csv holds the resistance of one network unit and one RX segment that the resistor_unit bench printed at each corner and temperature, with its command in the first line.

osc_mismatch.csv holds f3db_mhz from the ac part and osc_mhz and osc_error_pct from the post script of each sample of `signoff sim signoff/biquad.toml osc --corner tt --samples 16 -j 2`, with that command in its first line.
