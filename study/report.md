<!-- written by study/study.py (make study) from the files in study/inputs; edit those, not this -->

# Count and ratio limits of the oscillation test

We draw 100,000 parts of the Verilog-A model (seed 1), and more in the tails, and evaluate each from the model's own equations. The tester counts each part in both test settings at 27 C and 1.8 V: CLK at 50 MHz over 64 periods of the oscillation, floored after a uniform random start phase. Each setting's frequency is the one at which its limiter holds a pair of poles on the imaginary axis (the first at VG1, the second at VG2 behind RL, each behind its fitted lag), moved by the shift of the limiter's harmonics, taken from time integrations of the model's equations. R1 is open in both settings.

A part is good when its -3 dB corner lies within 0.75 to 1.30 MHz and its Q within 0.6364 to 0.7778 (0.707 +- 10 %, from the filter-mode poles) at -40, 27 and 125 C, each at 1.62, 1.8 and 1.98 V. The corner screen judges count1 against count_lo and count_hi and the Q screen count2 over count1 against ratio_lo and ratio_hi. Test escape is the share of passed parts that are bad, and yield loss the share of good parts that fail.

## Limits

| Limit | Value | Median of the part's ratio | Guard band (3 sigma) | Tester's shift |
|---|---|---|---|---|
| count_lo, from 1.30 MHz | 2583 | 0.96166 | 0.740 % | 0.161 % |
| count_hi, from 0.75 MHz | 4038 | 1.04693 | 0.742 % | 0.152 % |
| ratio_lo, from Q = 0.7778 | 5617 (1.3713) | 1.04212 | 0.793 % | 0.0050 % |
| ratio_hi, from Q = 0.6364 | 6811 (1.6628) | 1.03686 | 0.781 % | 0.0018 % |

count_lo maps the window's upper end through the median of fosc1 over the part's highest -3 dB corner (over temperature and supply), and count_hi maps its lower end through the median of fosc1 over its lowest. ratio_lo maps the Q window's upper end through the ideal ratio 1/sqrt(1 - 1/(4 Q^2)) and the median of the part's count ratio over the ideal ratio at its highest Q, and ratio_hi the window's lower end likewise at the lowest Q. Each limit moves inwards by its guard band, three times the relative sigma of its ratio, and by its worst shift over the tester's own condition, then rounds inwards. The ratio limits are in units of 2^-12 and inclusive: a part passes when count1 ratio_lo <= 4096 count2 <= count1 ratio_hi.

Without the tester's shift the same rule gives 2579 to 4045 and 5617 to 6811.

## Tester's condition

The tester counts each part at 27 +- 3 C and 1.8 V +- 1 %, what a production handler holds. Nine parts (process and passives each at -3, 0 and +3 sigma) are counted at the four corners of that condition, with the model bench's fits interpolated between 27 C and the ends of the range and R(T) of the unit along its parabola. The largest move of the count of setting 1 and of the count ratio over those parts is:

| Temperature | Supply | count1, largest move (%) | ratio, largest move (%) |
|---|---|---|---|
| 24 C | 1.782 V | 0.133 | 0.0050 |
| 24 C | 1.818 V | 0.152 | 0.0018 |
| 30 C | 1.782 V | 0.161 | 0.0046 |
| 30 C | 1.818 V | 0.139 | 0.0015 |

Each limit moves inwards by the largest move toward it. The harmonic shift is taken at 27 C at every corner of the condition.

## The plain population

Of 100,000 parts drawn with seed 1, judged with the limits above:

| Screen | Good | Passed | Escapes | Losses |
|---|---|---|---|---|
| corner (count_lo, count_hi) | 99,981 | 99,967 | 0 | 14 |
| Q (ratio_lo, ratio_hi) | 100,000 | 100,000 | 0 | 0 |
| both | 99,981 | 99,967 | 0 | 14 |

![Counts and count ratios of the population with the limits](count_histogram.png)

Every misclassified part of the plain population, by both screens:

| part | kind | lowest f3db (MHz) | at | highest f3db (MHz) | at | Q range | count1 | count2 | x_res | x_cap | x_fet |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 2943 | loss | 1.18735 | 125 C, 1.62 V | 1.29267 | -40 C, 1.8 V | 0.7155 to 0.7193 | 2578 | 3725 | -1.435 | -3.964 | +0.866 |
| 5560 | loss | 0.75333 | 125 C, 1.62 V | 0.82000 | -40 C, 1.8 V | 0.7132 to 0.7170 | 4054 | 5906 | +2.950 | +2.237 | +0.511 |
| 22230 | loss | 0.75669 | 125 C, 1.62 V | 0.82370 | -40 C, 1.8 V | 0.7149 to 0.7187 | 4046 | 5863 | +3.254 | +1.918 | -1.218 |
| 31104 | loss | 0.75638 | 125 C, 1.62 V | 0.82338 | -40 C, 1.8 V | 0.7167 to 0.7205 | 4057 | 5859 | +1.810 | +3.641 | -1.077 |
| 37433 | loss | 0.75026 | 125 C, 1.62 V | 0.81665 | -40 C, 1.8 V | 0.7121 to 0.7159 | 4064 | 5935 | +2.357 | +2.921 | +2.202 |
| 39632 | loss | 1.18386 | 125 C, 1.62 V | 1.28896 | -40 C, 1.8 V | 0.7104 to 0.7142 | 2567 | 3761 | -2.600 | -2.619 | +0.186 |
| 49458 | loss | 0.75595 | 125 C, 1.62 V | 0.82284 | -40 C, 1.8 V | 0.7147 to 0.7186 | 4049 | 5879 | +3.416 | +1.720 | +0.735 |
| 50793 | loss | 1.18386 | 125 C, 1.62 V | 1.28894 | -40 C, 1.8 V | 0.7131 to 0.7169 | 2577 | 3745 | -3.068 | -1.940 | +0.747 |
| 52720 | loss | 1.19260 | 125 C, 1.62 V | 1.29865 | -40 C, 1.8 V | 0.7131 to 0.7168 | 2557 | 3723 | -2.031 | -3.309 | -2.692 |
| 67950 | loss | 0.75101 | 125 C, 1.62 V | 0.81750 | -40 C, 1.8 V | 0.7156 to 0.7194 | 4080 | 5895 | +2.787 | +2.624 | -0.536 |
| 70359 | loss | 0.75678 | 125 C, 1.62 V | 0.82375 | -40 C, 1.8 V | 0.7160 to 0.7198 | 4051 | 5865 | +2.222 | +3.024 | +1.665 |
| 76170 | loss | 1.18151 | 125 C, 1.62 V | 1.28641 | -40 C, 1.8 V | 0.7109 to 0.7147 | 2574 | 3771 | -2.975 | -2.052 | +0.220 |
| 77547 | loss | 0.75388 | 125 C, 1.62 V | 0.82062 | -40 C, 1.8 V | 0.7127 to 0.7165 | 4049 | 5899 | +2.514 | +2.686 | +0.337 |
| 97242 | loss | 1.18613 | 125 C, 1.62 V | 1.29147 | -40 C, 1.8 V | 0.7126 to 0.7164 | 2570 | 3745 | -3.603 | -1.207 | +0.042 |

Every part's draws reproduce it: `population.draw` with the same seed and part index.

## Escape and yield loss

The table gives the figures over the strata for each guard band (in sigmas of the ratio behind each limit), each with the tester's shift. Escape per passed part and yield loss per good part are in ppm and escape per bad part in %, each with its 95 % upper bound. The last column counts the drawn parts, plain and tails together.

| Guard | Screen | Counts | Ratios | Escape per passed part (ppm) | Escape per bad part | Yield loss (ppm) | Escapes / losses / bad, drawn |
|---|---|---|---|---|---|---|---|
| 0 | corner (count_lo, count_hi) | 2564..4069 |  | 5.12 (at most 11.82) | 2.674 % (at most 6.433 %) | 24.05 (at most 30.51) | 126 / 606 / 23186 |
| 0 | Q (ratio_lo, ratio_hi) |  | 5573..6864 | 0.00 (at most 0.03) | no bad part drawn | 0.00 (at most 0.03) | 0 / 0 / 0 |
| 0 | both | 2564..4069 | 5573..6864 | 5.12 (at most 11.82) | 2.674 % (at most 6.433 %) | 24.05 (at most 30.51) | 126 / 606 / 23186 |
| 1 | corner (count_lo, count_hi) | 2571..4059 |  | 0.60 (at most 5.90) | 0.313 % (at most 3.214 %) | 58.05 (at most 67.33) | 15 / 1447 / 23186 |
| 1 | Q (ratio_lo, ratio_hi) |  | 5588..6847 | 0.00 (at most 0.03) | no bad part drawn | 0.00 (at most 0.03) | 0 / 0 / 0 |
| 1 | both | 2571..4059 | 5588..6847 | 0.60 (at most 5.90) | 0.313 % (at most 3.214 %) | 58.05 (at most 67.33) | 15 / 1447 / 23186 |
| 2 | corner (count_lo, count_hi) | 2577..4049 |  | 0.08 (at most 5.03) | 0.042 % (at most 2.738 %) | 97.20 (at most 108.24) | 2 / 2397 / 23186 |
| 2 | Q (ratio_lo, ratio_hi) |  | 5603..6829 | 0.00 (at most 0.03) | no bad part drawn | 0.00 (at most 0.03) | 0 / 0 / 0 |
| 2 | both | 2577..4049 | 5603..6829 | 0.08 (at most 5.03) | 0.042 % (at most 2.738 %) | 97.20 (at most 108.24) | 2 / 2397 / 23186 |
| 3 | corner (count_lo, count_hi) | 2583..4038 |  | 0.00 (at most 4.86) | 0.000 % (at most 2.647 %) | 145.31 (at most 157.93) | 0 / 3540 / 23186 |
| 3 | Q (ratio_lo, ratio_hi) |  | 5617..6811 | 0.00 (at most 0.03) | no bad part drawn | 0.00 (at most 0.03) | 0 / 0 / 0 |
| 3 | both | 2583..4038 | 5617..6811 | 0.00 (at most 4.86) | 0.000 % (at most 2.647 %) | 145.31 (at most 157.93) | 0 / 3540 / 23186 |

The project's goal is an escape bound below 10 ppm at a yield loss below 100 ppm. With both screens at 3 sigma the escape per passed part is at most 4.86 ppm and the yield loss 145.3 ppm (at most 157.9 ppm), so the goal is not met there. Both bounds meet it with a guard band of 1 sigma.

Q moves with the mismatch alone: every R and every C of the network are ratios of like units, and the process moves them together. Its spread over the plain population is 0.253 % at the tester's condition, so no box holds a part outside the Q window, and the Q screen's escape per passed part is bounded by the boxes alone. Parts outside the Q window lie tens of sigmas out along Q's gradient in the mismatch terms (ln Q per sigma: r1 -0.00000, r2 -0.00042, r3 -0.00041, rq +0.00245, c1 +0.00003, c2 -0.00003). They are drawn there: the coordinate along the gradient from its normal tail beyond the typical part's distance to each end of the window, every other term from its own distribution. The escape per bad part among them follows, for the most likely way to a bad Q. The element table below gives the others.

| Guard | Side | Distance (sigma) | Mass | Bad parts drawn | Passed | Escape per bad part |
|---|---|---|---|---|---|---|
| 0 | high | 32.9 | 1e-237 | 3938 | 0 | 0.000 % (at most 0.076 %) |
| 0 | low | 43.5 | 1e-413 | 1126 | 0 | 0.000 % (at most 0.266 %) |
| 1 | high | 32.9 | 1e-237 | 3938 | 0 | 0.000 % (at most 0.076 %) |
| 1 | low | 43.5 | 1e-413 | 1126 | 0 | 0.000 % (at most 0.266 %) |
| 2 | high | 32.9 | 1e-237 | 3938 | 0 | 0.000 % (at most 0.076 %) |
| 2 | low | 43.5 | 1e-413 | 1126 | 0 | 0.000 % (at most 0.266 %) |
| 3 | high | 32.9 | 1e-237 | 3938 | 0 | 0.000 % (at most 0.076 %) |
| 3 | low | 43.5 | 1e-413 | 1126 | 0 | 0.000 % (at most 0.266 %) |

## Tails

Bad parts are rare, so the escape figure of the plain population is its own size, not the test's. The tails near both ends of the -3 dB window are therefore drawn on purpose and weighted back to the true distribution, as statistical blockade biases its draws toward the tails ("Analog and Mixed-Signal Test", section 5, Probabilistic Test Metrics Estimation).

The corner moves with the RC product, so the passives' draws are turned into u, along the RC product (u > 0 with both passives high, a low f0), and v across it, both standard normal. The line of u is cut into strata. A stratum's mass is exact, and its parts are drawn from u's normal distribution within it and every other draw from its own distribution, so each stratum is a plain sample of itself. The plain population's parts join the stratum they fall in.

Where the box of a stratum holds, no draws are needed. The box takes both ends of the stratum in u, v from -6 to +6 in seven steps, x_fet at -6, -3, 0, 3 and 6, and every mismatch term within 6 sigma, from each point's own figures and its sensitivity to each term, taken as linear. When every figure over the box stays in its window and passes every guard band's limits, the stratum adds at most its mass times the share of parts outside the box, 2.37e-08. The box of every level of u:

| u | f3db (MHz) | Q | count1, true | ratio | good | passes (3 sigma) |
|---|---|---|---|---|---|---|
| -4.5 | 1.2214 to 1.5226 | 0.6992 to 0.7336 | 2223 to 2455 | 1.3925 to 1.5069 | no | no |
| -4 | 1.1788 to 1.4618 | 0.6992 to 0.7336 | 2315 to 2544 | 1.3928 to 1.5074 | no | no |
| -3.5 | 1.1383 to 1.4047 | 0.6992 to 0.7335 | 2410 to 2635 | 1.3931 to 1.5079 | no | no |
| -3.25 | 1.1189 to 1.3775 | 0.6992 to 0.7335 | 2458 to 2680 | 1.3932 to 1.5081 | no | no |
| -3 | 1.1000 to 1.3511 | 0.6992 to 0.7335 | 2506 to 2727 | 1.3934 to 1.5083 | no | no |
| -2.75 | 1.0816 to 1.3255 | 0.6992 to 0.7335 | 2554 to 2773 | 1.3935 to 1.5085 | no | no |
| -2.5 | 1.0636 to 1.3006 | 0.6992 to 0.7335 | 2603 to 2820 | 1.3937 to 1.5087 | no | yes |
| -2.25 | 1.0460 to 1.2765 | 0.6992 to 0.7335 | 2653 to 2867 | 1.3938 to 1.5089 | yes | yes |
| -2 | 1.0289 to 1.2531 | 0.6992 to 0.7335 | 2702 to 2915 | 1.3939 to 1.5091 | yes | yes |
| +2 | 0.8033 to 0.9656 | 0.6991 to 0.7333 | 3510 to 3735 | 1.3958 to 1.5104 | yes | yes |
| +2.25 | 0.7917 to 0.9521 | 0.6991 to 0.7333 | 3560 to 3789 | 1.3960 to 1.5105 | yes | yes |
| +2.5 | 0.7804 to 0.9388 | 0.6991 to 0.7333 | 3610 to 3844 | 1.3961 to 1.5105 | yes | yes |
| +2.75 | 0.7694 to 0.9259 | 0.6991 to 0.7333 | 3660 to 3900 | 1.3962 to 1.5105 | yes | yes |
| +3 | 0.7585 to 0.9132 | 0.6991 to 0.7333 | 3711 to 3955 | 1.3964 to 1.5106 | yes | yes |
| +3.25 | 0.7479 to 0.9008 | 0.6991 to 0.7333 | 3763 to 4011 | 1.3965 to 1.5106 | no | yes |
| +3.5 | 0.7375 to 0.8886 | 0.6991 to 0.7332 | 3814 to 4068 | 1.3966 to 1.5106 | no | no |
| +4 | 0.7174 to 0.8649 | 0.6991 to 0.7332 | 3919 to 4182 | 1.3968 to 1.5107 | no | no |
| +4.5 | 0.6981 to 0.8422 | 0.6991 to 0.7332 | 4024 to 4298 | 1.3971 to 1.5107 | no | no |

| Stratum of u | Mass | Bounded by | Parts |
|---|---|---|---|
| -inf to -4.5 | 3.398e-06 | drawn | 5000 |
| -4.5 to -4 | 2.827e-05 | drawn | 5003 |
| -4 to -3.5 | 2.010e-04 | drawn | 5020 |
| -3.5 to -3.25 | 3.444e-04 | drawn | 5033 |
| -3.25 to -3 | 7.729e-04 | drawn | 7805 |
| -3 to -2.75 | 1.630e-03 | drawn | 16476 |
| -2.75 to -2.5 | 3.230e-03 | drawn | 32634 |
| -2.5 to -2.25 | 6.015e-03 | drawn | 40550 |
| -2.25 to -2 | 1.053e-02 | box |  |
| -2 to 2 | 9.545e-01 | box |  |
| 2 to 2.25 | 1.053e-02 | box |  |
| 2.25 to 2.5 | 6.015e-03 | box |  |
| 2.5 to 2.75 | 3.230e-03 | box |  |
| 2.75 to 3 | 1.630e-03 | box |  |
| 3 to 3.25 | 7.729e-04 | drawn | 7816 |
| 3.25 to 3.5 | 3.444e-04 | drawn | 5035 |
| 3.5 to 4 | 2.010e-04 | drawn | 5020 |
| 4 to 4.5 | 2.827e-05 | drawn | 5003 |
| 4.5 to inf | 3.398e-06 | drawn | 5000 |

Each figure's bound splits its confidence evenly over the drawn strata. Escape per passed part and per bad part and yield loss per good part each take the upper bound of their numerator and the lower bound of their denominator, at 97.5 % each.

## Q screen per element

Each element of the typical part moved alone until the count ratio reaches a limit, in the study's own equations (model, 27 C, 1.8 V), with the Q error that the move causes (from the filter-mode poles). RY sets no Q, so its move is given alone.

| Element | Factor | Limit reached | Q error (%) |
|---|---|---|---|
| R2 | 0.8808 | 5617 (1.3713) | +6.89 |
| R2 | 1.2340 | 6811 (1.6628) | -10.37 |
| R3 | 0.8781 | 5617 (1.3713) | +6.89 |
| R3 | 1.2391 | 6811 (1.6628) | -10.37 |
| RQ | 0.9471 | 6811 (1.6628) | -5.38 |
| RQ | 1.0321 | 5617 (1.3713) | +3.27 |
| C1 | 0.8069 | 6811 (1.6628) | -9.97 |
| C1 | 1.1375 | 5617 (1.3713) | +6.53 |
| C2 | 0.8795 | 5617 (1.3713) | +6.83 |
| C2 | 1.2358 | 6811 (1.6628) | -10.28 |
| RY | 0.9413 | 5617 (1.3713) | none |
| RY | 1.1254 | 6811 (1.6628) | none |

RQ reads about twice as strongly as R2, R3, C1 and C2, because RQ and RY take their difference in setting 2, so no pair of ratio limits is Q +- 10 % for every element. Beside the transistors, the same moves as CI's qscreen bench at da50506 (README, "Q screen" table, rows q_sign_* and q_high_reads, q_low_reads, transistors at tt, ss_cold and ff_hot), timed in full in the model's equations at tt:

| Row | Move | Q error (%) | Model, tt | Transistors, tt, ss_cold, ff_hot |
|---|---|---|---|---|
| q_sign_rq | RQ x 0.9 | -10.2 | +40.8% | +39.8, +39.4, +39.4% |
| q_sign_r2 | R2 x 0.8 | +12.5 | -9.8% | -9.6, -9.6, -9.4% |
| q_sign_r3 | R3 x 0.8 | +12.1 | -9.6% | -9.5, -9.5, -9.3% |
| q_sign_c1 | C1 x 1.2 | +9.4 | -6.3% | -6.1, -6.0, -6.2% |
| q_sign_c2 | C2 x 1.2 | -8.9 | +10.2% | +9.9, +9.8, +10.3% |
| q_high_reads | RQ x 1.1 | +10.2 | 1.262 | 1.256, 1.260, 1.251 |
| q_low_reads | C1 x 0.81 | -9.8 | 1.636 | 1.612, 1.614, 1.611 |

The typical part's ratio reads 1.4523 through the study's shift and map, and 1.4576 timed in full in the model's equations.

## Model and transistors

Each model bench run gives the fitted model's and the transistors' -3 dB corner and frequency of each setting. A part's figure from the model's equations is multiplied by the transistors' figure over the model's, drawn over the process with x_fet like a transistor parameter, moved to each condition and, where the inputs hold runs with both passives high and low, drawn over the passives along (x_res + x_cap) / 2.

The map over the passives comes from res_high_cold, res_high_hot, res_high_nominal, res_low_cold, res_low_hot, res_low_nominal.

Each check corner is rebuilt through the population's own path (process and passives at 3 sigma, moved to the corner's temperature and supply) and set against the transistors in the model bench's run there. Errors in %:

| Corner | f3db rebuilt (MHz) | f3db, transistors (MHz) | f3db | fosc1 | fosc2 | ratio |
|---|---|---|---|---|---|---|
| ss_cold | 0.7996 | 0.7989 | +0.092 | +0.106 | +0.221 | -0.115 |
| ff_hot | 1.2343 | 1.2343 | -0.001 | +0.019 | -0.304 | +0.323 |
| slow_hot | 0.7349 | 0.7349 | +0.007 | -0.169 | -0.991 | +0.831 |
| fast_hot_low_supply | 1.2342 | 1.2342 | -0.005 | -0.048 | -0.903 | +0.863 |
| fast_cold | 1.3433 | 1.3431 | +0.013 | +0.270 | +0.817 | -0.543 |
| slow_passives_low | 1.3515 | 1.3501 | +0.105 | +0.218 | +0.248 | -0.030 |
| fast_passives_high | 0.7300 | 0.7298 | +0.017 | -0.079 | -0.356 | +0.280 |

## Agreement of the equations

tests/test_study_model.py holds the study's equations to the compiled model in ngspice within 0.02 % in the corner and in each setting's frequency, with the inputs' fitted parameters (setting 1 at tt, ss_nominal, ff_nominal, ss_cold and ff_hot, setting 2 at tt and ss_cold).

The study's equations with each run's fitted parameters, the corner from the filter-mode response and each setting's frequency timed in full, against what the model bench printed for the compiled model in the same run (%):

| Run | f3db | fosc1 | fosc2 | ratio |
|---|---|---|---|---|
| tt | +0.002 | +0.031 | +0.016 | +0.016 |
| ss_nominal | +0.001 | +0.031 | +0.014 | +0.018 |
| ff_nominal | +0.003 | +0.031 | +0.014 | +0.017 |
| tt_cold_low_supply | +0.000 | +0.033 | +0.015 | +0.018 |
| tt_cold | +0.001 | +0.032 | +0.014 | +0.018 |
| tt_cold_high_supply | +0.001 | +0.032 | +0.012 | +0.019 |
| tt_low_supply | +0.002 | +0.032 | +0.016 | +0.016 |
| tt_high_supply | +0.002 | +0.031 | +0.014 | +0.016 |
| tt_hot_low_supply | +0.002 | +0.029 | +0.014 | +0.014 |
| tt_hot | +0.002 | +0.029 | +0.014 | +0.014 |
| tt_hot_high_supply | +0.002 | +0.029 | +0.015 | +0.014 |
| ss_cold | +0.001 | +0.021 | +0.010 | +0.011 |
| ff_hot | +0.001 | +0.048 | +0.023 | +0.026 |
| fast_cold | +0.003 | +0.055 | +0.022 | +0.033 |
| fast_hot_low_supply | +0.001 | +0.049 | +0.025 | +0.024 |
| fast_passives_high | +0.003 | +0.018 | +0.009 | +0.009 |
| res_high_cold | +0.000 | +0.020 | +0.009 | +0.011 |
| res_high_hot | +0.003 | +0.018 | +0.009 | +0.008 |
| res_high_nominal | +0.004 | +0.020 | +0.010 | +0.010 |
| res_low_cold | +0.003 | +0.055 | +0.023 | +0.033 |
| res_low_hot | +0.003 | +0.049 | +0.023 | +0.026 |
| res_low_nominal | +0.003 | +0.054 | +0.024 | +0.030 |
| slow_hot | +0.000 | +0.018 | +0.008 | +0.009 |
| slow_passives_low | +0.004 | +0.057 | +0.025 | +0.032 |

The harmonic shift over the grid of x_res and x_fet lies between -0.249 and -0.185 % in setting 1 and between -2.553 and -2.221 % in setting 2, and setting 2's own term over RQ from x 0.9 to x 1.1 between +0.000 and +0.218 %. On 6 parts drawn at random, with their capacitors and mismatch, the interpolated frequency differs from a full integration by at most 0.0007 % in setting 1 and 0.0253 % in setting 2.

## Temperature and supply

The network's resistors follow R(T) of one unit from the resistor_unit bench, the capacitors and every transistor parameter follow the model bench's fits at tt from 27 C and 1.8 V to each condition, and GBW follows the fits' GBW times RC over each part's own RC. The unit's map differs by at most 1.3e-04 between its sheet corners. The typical part:

| Condition | R(T) / R(27 C) | f3db (MHz) | over 27 C, 1.8 V | Q |
|---|---|---|---|---|
| -40 C, 1.62 V | 0.97313 | 1.01761 | 1.02781 | 0.7179 |
| -40 C, 1.8 V | 0.97313 | 1.01794 | 1.02815 | 0.7167 |
| -40 C, 1.98 V | 0.97313 | 1.01774 | 1.02794 | 0.7157 |
| 27 C, 1.62 V | 1.00000 | 0.98993 | 0.99986 | 0.7165 |
| 27 C, 1.8 V | 1.00000 | 0.99007 | 1.00000 | 0.7156 |
| 27 C, 1.98 V | 1.00000 | 0.98993 | 0.99985 | 0.7149 |
| 125 C, 1.62 V | 1.05793 | 0.93503 | 0.94440 | 0.7153 |
| 125 C, 1.8 V | 1.05793 | 0.93525 | 0.94462 | 0.7147 |
| 125 C, 1.98 V | 1.05793 | 0.93521 | 0.94458 | 0.7141 |

## Population

The global spread puts the kit's corners at 3 sigma, which makes this population wider than the kit's own Monte Carlo (sheet resistance sigma 3.5 %). Resistors and capacitors are drawn apart, and every transistor parameter of the model moves with one draw x_fet toward its value in the ss run (x_fet = -3) or the ff run (x_fet = +3), both at 27 C and 1.8 V with typical passives. The OTAs' GBW follows 1/RC from the beta multiplier.

| Spread | Sigma |
|---|---|
| res_high_po, global | +4.59 % / -4.88 % |
| cap_mim_m3_1, global | +4.06 % / -3.84 % |
| transistor parameters, global | ss_nominal and ff_nominal at -3 and +3 sigma |
| r1, mismatch | 0.0797 % |
| r2, mismatch | 0.0797 % |
| r3, mismatch | 0.0797 % |
| rq, mismatch | 0.2408 % |
| rx, mismatch | 0.0520 % |
| ry, mismatch | 0.0673 % |
| rx2, mismatch | 0.0797 % |
| rl, mismatch | 0.1127 % |
| c1, mismatch | 0.0053 % |
| c2, mismatch | 0.0053 % |

Mismatch of the network comes from the kit's coefficients for each unit and the number of units in each element (ten in R1, R2, R3 and RX2, seven in RQ, fourteen in RY, five in RL, seven RX segments, four MIM units in C1 and C2), halved in variance for the differential half circuit. The osc bench's fixed-seed run of 16 samples at tt has fosc / f3db with a relative sigma of 0.171 % (0.246 % at the upper 95 % bound, sqrt(15 / chi2) = 1.437 times). The network alone gives 0.110 %, and the rest is drawn as an extra sigma of 0.221 % on RQ, added to its own in quadrature, which moves the corner as the OTAs' excess phase does. In setting 2 it moves the ratio as an RQ error would. At tt the count ratio's relative sigma from the mismatch is then 0.493 % (0.211 % from the network alone), against 0.31 % over the qratio bench's 16 mismatch samples at tt (README, "Q screen" table, row q_ratio_mismatch, transistors), so the extra term widens the ratio's guard bands beyond what the transistors show. Over every spread the population's count ratio has a relative sigma of 0.494 %.

## Tests of the study

tests/test_study.py and tests/test_study_rules.py hold known answers of the limit rules, the mismatch bound, the harmonic shift, the transistors' map, the corner check and the tails, and refuse an input file whose command names another run. `make study_mutations` runs them against each mutation of the study's code on a scratch copy:

| Mutation | Tests that fail on it |
|---|---|
| guard band 3 to 0 sigma | test_count_rule_in_the_other_order_of_conditions, test_count_rule_of_a_known_population, test_count_rule_takes_the_tester_shift_inwards, test_ratio_rule_of_a_known_population |
| guard band 3 to 6 sigma | test_count_rule_in_the_other_order_of_conditions, test_count_rule_of_a_known_population, test_count_rule_takes_the_tester_shift_inwards, test_ratio_rule_of_a_known_population |
| the two medians swapped in the count limits | test_count_rule_in_the_other_order_of_conditions, test_count_rule_of_a_known_population, test_count_rule_of_each_guard_band, test_count_rule_takes_the_tester_shift_inwards |
| the two medians swapped in the ratio limits | test_ratio_rule_of_a_known_population |
| chi-square bound turned from upper to lower | test_extra_mismatch_from_the_bound, test_mismatch_bound_of_sixteen_samples |
| harmonic shift divided instead of multiplied | test_shift_multiplies_the_linear_frequency |
| transistor ratio inverted | test_map_defaults_to_the_tester, test_map_over_the_passives, test_model_figures_scaled_to_the_transistors, test_transistor_ratio_is_transistors_over_model |
| tester at -40 C (its condition) | test_good_part_at_every_temperature_and_supply, test_map_defaults_to_the_tester, test_tester_is_at_27_c_and_1v8 |
| tester at -40 C (the harmonic shift's temperature) | test_tester_is_at_27_c_and_1v8 |
| extra RQ mismatch dropped | test_extra_mismatch_from_the_bound |
| input file tt_cold.txt holding the run at tt_hot | test_study_inputs_hold_their_own_runs |

## Inputs

The model bench runs simulated the network with the study's units of W = 2.85 um, L = 16.32 um and RX segments of W = 1.41 um, L = 85.65 um.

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

## Limits of the study

- The transistors' process spread is one draw at 27 C and 1.8 V, and the drift over temperature and supply is taken at tt and applied to every part.
- Q is the model's and is not mapped to the transistors. The model's corner differs from the transistors' by -0.51 to -0.34 % over the runs, which the corner's map carries.
- The count holds the one-count quantisation of each start phase and no comparator noise or jitter.
- The transistors' mismatch enters as one extra term on RQ, sized from 16 samples of setting 1 and the filter.
- The boxes take every figure as monotonic in u and linear in each mismatch term.
