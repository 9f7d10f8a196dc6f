<!-- written by study/study.py (make study) from the files in study/inputs; edit those, not this -->

# Count limits of the oscillation test

We draw 100,000 parts of the Verilog-A model (seed 1) and evaluate each from the model's own equations. The tester counts each part at 27 C and 1.8 V. Each part's count is CLK at 50 MHz over 64 periods of its oscillation at that condition, floored after a uniform random start phase. The oscillation frequency is the one at which the limiter's conductance holds a pair of poles on the imaginary axis, multiplied by the shift that the limiter's harmonics cause, taken from time integrations of the test mode.

A part is good when its -3 dB corner lies within 0.75 to 1.30 MHz at every temperature and supply. We judge it at -40, 27 and 125 C, each at 1.62, 1.8 and 1.98 V, from the filter-mode transfer function. Test escape is the share of passed parts that are bad, and yield loss is the share of good parts that fail. Bounds are one-sided 95 % Clopper-Pearson bounds.

## Limits

| Figure | Value |
|---|---|
| median fosc at 27 C, 1.8 V over the highest f3db | 0.95652 |
| median fosc at 27 C, 1.8 V over the lowest f3db | 1.04136 |
| guard band at count_lo | 0.728 % (3 sigma of its ratio) |
| guard band at count_hi | 0.730 % (3 sigma of its ratio) |
| count_lo, from 1.30 MHz | 2593 |
| count_hi, from 0.75 MHz | 4067 |
| window at 27 C, 1.8 V of the typical part | 0.7942 to 1.2644 MHz |

A part whose highest corner over temperature and supply is 1.30 MHz counts 64 x 50 MHz over 1.30 MHz times its fosc / highest f3db, so count_lo maps the window's upper end through the median of that ratio and count_hi maps its lower end through the median of fosc / lowest f3db. Each is moved inwards by a guard band of three times its ratio's relative sigma, then rounded inwards. The temperature drift of the network's resistors is deterministic, so it narrows the window that one count at 27 C must hold, and costs yield, not escapes.

## Result

| Figure | Value |
|---|---|
| parts | 100,000 |
| good parts | 99,981 |
| passed parts | 99,968 |
| test escapes | 0 |
| yield losses | 13 |
| test escape | 0.0 ppm (at most 30.0 ppm) |
| yield loss | 130.0 ppm (at most 206.7 ppm) |

With the same rule applied to the window at 27 C and 1.8 V alone, the limits would be 2522 to 4306, and 14 passed parts would be bad at another temperature or supply (test escape 140.0 ppm (at most 218.9 ppm)).

![Counts of the population with the limits](count_histogram.png)

## Misclassified parts

| part | kind | f3db at 27 C, 1.8 V (MHz) | lowest f3db (MHz) | at | highest f3db (MHz) | at | fosc (MHz) | count | x_res | x_cap | x_fet |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 2943 | loss | 1.25714 | 1.18722 | 125 C, 1.62 V | 1.29255 | -40 C, 1.8 V | 1.23467 | 2592 | -1.435 | -3.964 | +0.866 |
| 5560 | loss | 0.79765 | 0.75336 | 125 C, 1.62 V | 0.82011 | -40 C, 1.8 V | 0.78507 | 4076 | +2.950 | +2.237 | +0.511 |
| 31104 | loss | 0.80095 | 0.75642 | 125 C, 1.62 V | 0.82349 | -40 C, 1.8 V | 0.78467 | 4078 | +1.810 | +3.641 | -1.077 |
| 37433 | loss | 0.79450 | 0.75040 | 125 C, 1.62 V | 0.81687 | -40 C, 1.8 V | 0.78315 | 4086 | +2.357 | +2.921 | +2.202 |
| 39632 | loss | 1.25371 | 1.18392 | 125 C, 1.62 V | 1.28904 | -40 C, 1.8 V | 1.23980 | 2581 | -2.600 | -2.619 | +0.186 |
| 49458 | loss | 0.80033 | 0.75590 | 125 C, 1.62 V | 0.82286 | -40 C, 1.8 V | 0.78611 | 4071 | +3.416 | +1.720 | +0.735 |
| 50793 | loss | 1.25355 | 1.18377 | 125 C, 1.62 V | 1.28886 | -40 C, 1.8 V | 1.23524 | 2591 | -3.068 | -1.940 | +0.747 |
| 52720 | loss | 1.26307 | 1.19259 | 125 C, 1.62 V | 1.29865 | -40 C, 1.8 V | 1.24475 | 2570 | -2.031 | -3.309 | -2.692 |
| 67950 | loss | 0.79517 | 0.75099 | 125 C, 1.62 V | 0.81754 | -40 C, 1.8 V | 0.78015 | 4102 | +2.787 | +2.624 | -0.536 |
| 70359 | loss | 0.80112 | 0.75664 | 125 C, 1.62 V | 0.82366 | -40 C, 1.8 V | 0.78560 | 4073 | +2.222 | +3.024 | +1.665 |
| 76170 | loss | 1.25126 | 1.18160 | 125 C, 1.62 V | 1.28652 | -40 C, 1.8 V | 1.23652 | 2588 | -2.975 | -2.052 | +0.220 |
| 77547 | loss | 0.79830 | 0.75396 | 125 C, 1.62 V | 0.82077 | -40 C, 1.8 V | 0.78625 | 4070 | +2.514 | +2.686 | +0.337 |
| 97242 | loss | 1.25612 | 1.18615 | 125 C, 1.62 V | 1.29150 | -40 C, 1.8 V | 1.23870 | 2584 | -3.603 | -1.207 | +0.042 |

Every part's draws reproduce it: `population.draw` with the same seed and part index.

## Temperature and supply

The network's resistors follow R(T) of one unit (res_high_po, W = 2.85 um, L = 16.32 um) from the resistor_unit bench, the capacitors and every transistor parameter of the model follow the model bench's fits at tt from 27 C and 1.8 V to each condition, and the OTAs' GBW follows the fits' GBW times RC over each part's own RC. The table gives the typical part.

| Condition | R(T) / R(27 C) | f3db (MHz) | f3db / f3db at 27 C, 1.8 V | model_f3db of the run (%) |
|---|---|---|---|---|
| -40 C, 1.62 V | 0.97313 | 1.01762 | 1.02782 | -0.379 |
| -40 C, 1.8 V | 0.97313 | 1.01794 | 1.02815 | -0.345 |
| -40 C, 1.98 V | 0.97313 | 1.01774 | 1.02795 | -0.322 |
| 27 C, 1.62 V | 1.00000 | 0.98993 | 0.99986 | -0.354 |
| 27 C, 1.8 V | 1.00000 | 0.99007 | 1.00000 | -0.327 |
| 27 C, 1.98 V | 1.00000 | 0.98993 | 0.99986 | -0.314 |
| 125 C, 1.62 V | 1.05793 | 0.93502 | 0.94440 | -0.328 |
| 125 C, 1.8 V | 1.05793 | 0.93524 | 0.94462 | -0.310 |
| 125 C, 1.98 V | 1.05793 | 0.93520 | 0.94458 | -0.302 |

The unit's R(T) / R(27 C) is 0.9731 at -40 C and 1.0579 at 125 C, against 0.9656 and 1.0504 from the body's tc1 alone. In the kit's continuous models, which signoff simulates, the body also has tc2 = 1.22e-6/K^2 (tnom 30 C) and the heads have no temperature coefficient, so the heads dilute the body's drift by their share of the unit. The map differs by at most 1.3e-04 between the runs at typical, high and low sheet resistance, so one map serves every part.

The model bench's fits at the two signoff corners check that process, passives, temperature and supply can be combined this way. Each corner is rebuilt from the process runs at 27 C (x_fet = -3 for ss, +3 for ff), the passives at 3 sigma, and the drift at tt:

| Corner | rebuilt, model (MHz) | fitted model at the corner (MHz) | rebuilt, transistors (MHz) | transistors at the corner (MHz) |
|---|---|---|---|---|
| ss_cold | 0.79671 | 0.79559 | 0.79972 | 0.79890 |
| ff_hot | 1.23058 | 1.23061 | 1.23424 | 1.23434 |

## Population

The global spread puts the kit's corners at 3 sigma. The kit's own Monte Carlo sheet resistance sigma is 3.5 %, which would put its corners near 4 sigma, so this population is wider than the kit's. Resistors and capacitors are drawn apart, and every transistor parameter of the model moves with one draw x_fet toward its value in the ss run (x_fet = -3) or the ff run (x_fet = +3), both at 27 C and 1.8 V with typical passives. The OTAs' GBW follows 1/RC from the beta multiplier, so GBW times RC is spread and each part's GBW is that over its own RC. The output common mode vcm is VDD/2 and moves with the supply alone.

| Spread | Sigma |
|---|---|
| res_high_po, global | +4.59 % / -4.88 % |
| cap_mim_m3_1, global | +4.06 % / -3.84 % |
| transistor parameters, global | ss_nominal and ff_nominal at -3 and +3 sigma |
| r1, mismatch | 0.0797 % |
| r2, mismatch | 0.0797 % |
| r3, mismatch | 0.0797 % |
| rq, mismatch | 0.2363 % |
| rx, mismatch | 0.0520 % |
| c1, mismatch | 0.0053 % |
| c2, mismatch | 0.0053 % |

Mismatch of the network comes from the kit's coefficients for each unit (body, head and MIM area) and the number of units in each element: ten units of W = 2.85 um, L = 16.32 um in R1, R2 and R3, seven in RQ, seven segments of W = 1.41 um, L = 85.65 um in RX and four MIM units in C1 and C2. The differential half circuit sees the mean of the two sides.

The transistors' mismatch is taken from the osc bench's fixed-seed run of 16 samples at tt, whose fosc / f3db has a relative sigma of 0.181 % (0.259 % at the upper 95 % bound). The network's mismatch alone gives 0.110 % in the model. The rest is drawn as an extra sigma of 0.236 % on rq, which moves the corner 0.99 times as much and leaves the oscillation in place, as the OTAs' excess phase does. The same run's mean fosc / f3db is 0.98345, -0.000 % from the population's median at 27 C and 1.8 V.

## Model and transistors

Each model bench run gives the fitted model's and the transistors' -3 dB corner and oscillation frequency. A part's corner and oscillation from the model's equations are multiplied by the transistors' figure over the model's, drawn over the process with x_fet like a transistor parameter and, for the corner, moved to each condition. The good or bad call and the count then rest on the transistors' figures, and the model carries the spread between the runs. The rows model_fosc (3 %) and model_f3db (1 %) hold the model itself.

| Run | transistors / model, f3db | transistors / model, fosc |
|---|---|---|
| tt | 1.00328 | 0.99915 |
| ss_nominal | 1.00325 | 0.99911 |
| ff_nominal | 1.00323 | 0.99919 |
| tt_cold_low_supply | 1.00381 | 0.99997 |
| tt_cold | 1.00346 | 0.99949 |
| tt_cold_high_supply | 1.00323 | 0.99922 |
| tt_low_supply | 1.00355 | 0.99948 |
| tt_high_supply | 1.00315 | 0.99892 |
| tt_hot_low_supply | 1.00329 | 0.99921 |
| tt_hot | 1.00311 | 0.99897 |
| tt_hot_high_supply | 1.00302 | 0.99876 |
| ss_cold | 1.00417 | 1.00037 |
| ff_hot | 1.00304 | 0.99877 |

## Inputs

The model bench runs simulated the network with the study's units of W = 2.85 um, L = 16.32 um and RX segments of W = 1.41 um, L = 85.65 um.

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

## Agreement of the equations

The harmonic shift over the grid of x_res and x_fet from -4.5 to 4.5 lies between -0.248 % and -0.185 %. On 8 parts drawn at random, with their capacitors and mismatch, the interpolated frequency differs from a full integration by at most 0.0012 %.

The equations are checked against the compiled model in ngspice by tests/test_study_model.py.

## Limits of the study

- The transistors' process spread is one draw at 27 C and 1.8 V, and the drift over temperature and supply is taken at tt and applied to every part. The rebuilt signoff corners above show how well the two combine.
- Temperature and supply are judged at their ends and at 27 C and 1.8 V. R(T) of the unit rises monotonically over the range, so the corner's extremes lie at the ends.
- The count holds the one-count quantisation of the start phase and no comparator noise or jitter.
- The transistors' mismatch enters as one extra term on rq, sized from 16 samples.
