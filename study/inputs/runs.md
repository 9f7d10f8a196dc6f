<!-- written by study/collect.py (make study_inputs) -->

Each CORNER.txt holds the figures that the model bench printed at that corner, copied as printed, with its command in the first line. The process runs (tt, ss_nominal, ff_nominal) are at 27 C and 1.8 V with typical passives, the tt_* runs are tt at the ends of the temperature and supply range, and ss_cold and ff_hot are the signoff corners, which the study rebuilds as a check.

| Run | model_fosc (%) | model_f3db (%) | f3db, transistors (MHz) |
|---|---|---|---|
| tt | -0.172 | -0.239 | 0.98922 |
| ss_nominal | -0.175 | -0.235 | 0.99412 |
| ff_nominal | -0.169 | -0.230 | 0.98399 |
| tt_cold_low_supply | -0.316 | -0.287 | 1.01604 |
| tt_cold | -0.260 | -0.249 | 1.01638 |
| tt_cold_high_supply | -0.220 | -0.232 | 1.01617 |
| tt_low_supply | -0.201 | -0.264 | 0.98907 |
| tt_high_supply | -0.147 | -0.226 | 0.98907 |
| tt_hot_low_supply | -0.092 | -0.239 | 0.93546 |
| tt_hot | -0.094 | -0.222 | 0.93567 |
| tt_hot_high_supply | -0.089 | -0.212 | 0.93561 |
| ss_cold | -0.309 | -0.311 | 0.79910 |
| ff_hot | -0.138 | -0.223 | 1.23215 |

resistor_unit.csv holds the resistance of one network unit and one RX segment that the resistor_unit bench printed at each corner and temperature, with its command in the first line.

osc_mismatch.csv holds f3db_mhz from the ac part and osc_mhz and osc_error_pct from the post script of each sample of `signoff sim signoff/biquad.toml osc --corner tt --samples 16 -j 2`.
