<!-- written by study/collect.py (make study_inputs) -->

Each CORNER.txt holds the figures that the model bench printed at that corner, copied as printed, with its command in the first line. The process runs (tt, ss_nominal, ff_nominal) are at 27 C and 1.8 V with typical passives, the tt_* runs are tt at the ends of the temperature and supply range, and ss_cold and ff_hot are the signoff corners, which the study rebuilds as a check.

| Run | model_fosc (%) | model_f3db (%) | f3db, transistors (MHz) |
|---|---|---|---|
| tt | 0.086 | -0.328 | 0.99005 |
| ss_nominal | 0.088 | -0.324 | 0.99335 |
| ff_nominal | 0.081 | -0.322 | 0.98647 |
| tt_cold_low_supply | 0.002 | -0.380 | 1.01760 |
| tt_cold | 0.051 | -0.346 | 1.01792 |
| tt_cold_high_supply | 0.078 | -0.322 | 1.01772 |
| tt_low_supply | 0.052 | -0.354 | 0.98991 |
| tt_high_supply | 0.108 | -0.314 | 0.98991 |
| tt_hot_low_supply | 0.079 | -0.328 | 0.93501 |
| tt_hot | 0.104 | -0.311 | 0.93523 |
| tt_hot_high_supply | 0.124 | -0.302 | 0.93519 |
| ss_cold | -0.037 | -0.416 | 0.79890 |
| ff_hot | 0.124 | -0.303 | 1.23434 |

resistor_unit.csv holds the resistance of one network unit and one RX segment that the resistor_unit bench printed at each corner and temperature, with its command in the first line.

osc_mismatch.csv holds f3db_mhz from the ac part and osc_mhz and osc_error_pct from the post script of each sample of `signoff sim signoff/biquad.toml osc --corner tt --samples 16 -j 2`.
