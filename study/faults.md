<!-- written by study/fault_report.py (make faults) from build/faults/results.csv -->

# Fault campaign on the model

Each fault is injected into a copy of the Verilog-A model fitted at tt, 27 C and 1.8 V (study/inputs/tt.txt), either as parameter values or as a rewritten copy of model/jb_biquad.va compiled by OpenVAF under build/faults. Each copy runs both test settings in one transient as the model bench does (TEST at 2 us, QT at 48 us), and filter mode as an ac sweep. Value faults move both sides of a string or an array, open and short faults hit the P side alone, and a stuck switch holds both sides, as a stuck control would.

A part passes the test when setting 1's count over 64 periods of a 50 MHz CLK lies within count_lo = 2583 and count_hi = 4038 (study/limits.txt) and count1 * 5617 <= count2 * 4096 <= count1 * 6811 (study/limits.txt), both inclusive. A setting that shows no oscillation over its window fails, as the counter's time-out would. The filter breaks a window when its -3 dB corner leaves 0.75 to 1.30 MHz or its Q leaves 0.707 +- 10 % (0.636 to 0.778), or when its passband gain falls below -20 dB. Q is read where the phase has fallen by 90 deg, as the gain there over the passband's.

The nominal part counts 3267 and 4761 (ratio 1.4573), its corner is 0.9864 MHz and its Q 0.728.

## Coverage

| Faults | Number | Caught by setting 1 | Caught only by setting 2 | Missed | Outside the model |
|---|---|---|---|---|---|
| filter elements, breaking a window | 22 | 10 | 10 | 2 | 0 |
| filter elements, in both windows | 24 | 1 | 3 | 20 | 0 |
| test-only elements, breaking a window | 5 | 2 | 1 | 1 | 1 |
| test-only elements, in both windows | 29 | 0 | 8 | 19 | 2 |

Of the faults in filter elements that break a window, setting 1 alone catches 10 of 22 (45 %) and both settings catch 20 of 22 (91 %).

## Misses

These misses break a window:

- r1_short (R1, short, one side): breaks the Q window.
- sy_closed (SY, stuck closed): breaks the -3 dB and Q window.
- s1_open (S1, stuck open): the filter passes no signal.

These misses are harmless, because the filter keeps both windows (the passband gain is given where it moves by more than 0.5 dB):

- r1_open (R1, open, one side, passband gain -7.7 dB)
- r1_80 (R1, -20 %, passband gain +1.9 dB)
- r1_90 (R1, -10 %, passband gain +0.9 dB)
- r1_110 (R1, +10 %, passband gain -0.8 dB)
- r1_120 (R1, +20 %, passband gain -1.6 dB)
- r2_90 (R2, -10 %, passband gain -0.9 dB)
- r2_110 (R2, +10 %, passband gain +0.8 dB)
- r3_90 (R3, -10 %)
- r3_110 (R3, +10 %)
- ry_110 (RY, +10 %)
- rx_open (RX, open, one side)
- rx_80 (RX, -20 %)
- rx_90 (RX, -10 %)
- rx_110 (RX, +10 %)
- rx_120 (RX, +20 %)
- rx2_80 (RX2, -20 %)
- rx2_90 (RX2, -10 %)
- rx2_110 (RX2, +10 %)
- rx2_120 (RX2, +20 %)
- rl_open (RL, open, one side)
- rl_short (RL, short, one side)
- rl_80 (RL, -20 %)
- rl_90 (RL, -10 %)
- rl_110 (RL, +10 %)
- rl_120 (RL, +20 %)
- c1_80 (C1, -20 %)
- c1_90 (C1, -10 %)
- c1_110 (C1, +10 %)
- c2_90 (C2, -10 %)
- c2_110 (C2, +10 %)
- c2_120 (C2, +20 %)
- sx_open (SX, stuck open)
- s1_closed (S1, stuck closed)
- limiter1_open (limiter 1, open, one side)
- limiter2_open (limiter 2, open, one side)
- ota1_gain (OTA1, DC gain -20 dB)
- ota1_gbw (OTA1, GBW halved)
- ota2_gain (OTA2, DC gain -20 dB)
- ota2_gbw (OTA2, GBW halved)

## Yield lost to test circuitry

Test-only elements (RY, RX, RX2, RL, both limiters, SY, SX, SX2) hold 34 of the faults. 8 of 34 (24 %) fail the test while the filter keeps both windows, a good filter lost to its test circuitry:

- ry_open (RY, open, one side), caught only by setting 2.
- ry_80 (RY, -20 %), caught only by setting 2.
- ry_90 (RY, -10 %), caught only by setting 2.
- ry_120 (RY, +20 %), caught only by setting 2.
- rx_short (RX, short, one side), caught only by setting 2.
- rx2_open (RX2, open, one side), caught only by setting 2.
- sy_open (SY, stuck open), caught only by setting 2.
- sx2_open (SX2, stuck open), caught only by setting 2.

## Outside the model

The model has no rails, so where its output runs past them in a test setting that decides the verdict the campaign gives none:

- ry_short (RY, short, one side): runs past the rails at 48.1 us; breaks no window.
- rx2_short (RX2, short, one side): runs past the rails at 48.0 us; breaks no window.
- sx2_closed (SX2, stuck closed): runs past the rails at 3.4 us; breaks -3 dB, Q.

## Every fault

| Fault | Element | Kind | Count 1 | Count 2 | Ratio | -3 dB (MHz) | Q | Gain (dB) | Test | Breaks | Note |
|---|---|---|---|---|---|---|---|---|---|---|---|
| r1_open | R1 | open, one side | 3267 | 4761 | 1.4573 | 1.0184 | 0.714 | -7.7 | missed |  |  |
| r1_short | R1 | short, one side | 3267 | 4761 | 1.4573 | 1.0294 | 0.623 | 12.8 | missed | Q |  |
| r1_80 | R1 | -20 % | 3267 | 4761 | 1.4573 | 0.9863 | 0.729 | 1.9 | missed |  |  |
| r1_90 | R1 | -10 % | 3267 | 4761 | 1.4573 | 0.9863 | 0.728 | 0.9 | missed |  |  |
| r1_110 | R1 | +10 % | 3267 | 4761 | 1.4573 | 0.9864 | 0.727 | -0.8 | missed |  |  |
| r1_120 | R1 | +20 % | 3267 | 4761 | 1.4573 | 0.9864 | 0.727 | -1.6 | missed |  |  |
| r2_open | R2 | open, one side |  |  |  | 0.3413 | 0.449 | 7.7 | caught by setting 1 | -3 dB, Q |  |
| r2_short | R2 | short, one side |  |  |  | 2.4147 | 0.891 | -12.9 | caught by setting 1 | -3 dB, Q |  |
| r2_80 | R2 | -20 % | 2925 | 3847 | 1.3152 | 1.2186 | 0.818 | -1.9 | caught only by setting 2 | Q |  |
| r2_90 | R2 | -10 % | 3101 | 4280 | 1.3802 | 1.0934 | 0.769 | -0.9 | missed |  |  |
| r2_110 | R2 | +10 % | 3425 | 5312 | 1.5509 | 0.8941 | 0.693 | 0.8 | missed |  |  |
| r2_120 | R2 | +20 % | 3577 | 5966 | 1.6679 | 0.8140 | 0.662 | 1.6 | caught only by setting 2 |  |  |
| r3_open | R3 | open, one side |  |  |  | 0.8057 | 0.587 | -7.0 | caught by setting 1 | Q |  |
| r3_short | R3 | short, one side |  |  |  | 1.4408 | 0.253 | -0.0 | caught by setting 1 | -3 dB, Q |  |
| r3_80 | R3 | -20 % | 2925 | 3853 | 1.3173 | 1.2160 | 0.816 | -0.0 | caught only by setting 2 | Q |  |
| r3_90 | R3 | -10 % | 3101 | 4284 | 1.3815 | 1.0922 | 0.768 | -0.0 | missed |  |  |
| r3_110 | R3 | +10 % | 3425 | 5306 | 1.5492 | 0.8950 | 0.693 | -0.0 | missed |  |  |
| r3_120 | R3 | +20 % | 3577 | 5952 | 1.6640 | 0.8158 | 0.663 | -0.0 | caught only by setting 2 |  |  |
| rq_open | RQ | open, one side | 3267 | 3544 | 1.0848 | 1.3963 | 1.976 | -0.0 | caught only by setting 2 | -3 dB, Q | swing past the rails |
| rq_short | RQ | short, one side | 3267 |  |  | 0.2244 | 0.316 | -0.0 | caught only by setting 2 | -3 dB, Q |  |
| rq_80 | RQ | -20 % | 3267 |  |  | 0.7537 | 0.583 | -0.0 | caught only by setting 2 | Q |  |
| rq_90 | RQ | -10 % | 3267 | 6705 | 2.0523 | 0.8782 | 0.655 | -0.0 | caught only by setting 2 |  |  |
| rq_110 | RQ | +10 % | 3267 | 4122 | 1.2617 | 1.0746 | 0.801 | -0.0 | caught only by setting 2 | Q |  |
| rq_120 | RQ | +20 % | 3267 | 3809 | 1.1659 | 1.1448 | 0.874 | -0.0 | caught only by setting 2 | Q |  |
| ry_open | RY | open, one side | 3267 |  |  | 0.9864 | 0.728 | -0.0 | caught only by setting 2 |  |  |
| ry_short | RY | short, one side | 3267 |  |  | 0.9864 | 0.728 | -0.0 | outside the model |  | runs past the rails at 48.1 us |
| ry_80 | RY | -20 % | 3267 | 3971 | 1.2155 | 0.9864 | 0.728 | -0.0 | caught only by setting 2 |  |  |
| ry_90 | RY | -10 % | 3267 | 4327 | 1.3245 | 0.9864 | 0.728 | -0.0 | caught only by setting 2 |  |  |
| ry_110 | RY | +10 % | 3267 | 5294 | 1.6204 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| ry_120 | RY | +20 % | 3267 | 5970 | 1.8274 | 0.9864 | 0.728 | -0.0 | caught only by setting 2 |  |  |
| rx_open | RX | open, one side | 3259 | 4761 | 1.4609 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| rx_short | RX | short, one side | 2685 | 4761 | 1.7732 | 0.9864 | 0.728 | -0.0 | caught only by setting 2 |  |  |
| rx_80 | RX | -20 % | 3271 | 4761 | 1.4555 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| rx_90 | RX | -10 % | 3269 | 4761 | 1.4564 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| rx_110 | RX | +10 % | 3266 | 4761 | 1.4577 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| rx_120 | RX | +20 % | 3265 | 4761 | 1.4582 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| rx2_open | RX2 | open, one side | 3267 |  |  | 0.9864 | 0.728 | -0.0 | caught only by setting 2 |  |  |
| rx2_short | RX2 | short, one side | 3267 |  |  | 0.9864 | 0.728 | -0.0 | outside the model |  | runs past the rails at 48.0 us |
| rx2_80 | RX2 | -20 % | 3267 | 4934 | 1.5103 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| rx2_90 | RX2 | -10 % | 3267 | 4836 | 1.4803 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| rx2_110 | RX2 | +10 % | 3267 | 4708 | 1.4411 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| rx2_120 | RX2 | +20 % | 3267 | 4676 | 1.4313 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| rl_open | RL | open, one side | 3267 | 4734 | 1.4490 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| rl_short | RL | short, one side | 3267 | 4831 | 1.4787 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| rl_80 | RL | -20 % | 3267 | 4772 | 1.4607 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| rl_90 | RL | -10 % | 3267 | 4766 | 1.4588 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| rl_110 | RL | +10 % | 3267 | 4756 | 1.4558 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| rl_120 | RL | +20 % | 3267 | 4751 | 1.4542 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| c1_open | C1 | open, one side |  |  |  | 0.8559 | 0.475 | -0.0 | caught by setting 1 | Q |  |
| c1_short | C1 | short, one side |  |  |  | 0.2238 | 0.315 | -0.0 | caught by setting 1 | -3 dB, Q |  |
| c1_80 | C1 | -20 % | 2927 | 4829 | 1.6498 | 0.9774 | 0.655 | -0.0 | missed |  |  |
| c1_90 | C1 | -10 % | 3101 | 4753 | 1.5327 | 0.9850 | 0.693 | -0.0 | missed |  |  |
| c1_110 | C1 | +10 % | 3424 | 4809 | 1.4045 | 0.9831 | 0.761 | -0.0 | missed |  |  |
| c1_120 | C1 | +20 % | 3575 | 4880 | 1.3650 | 0.9765 | 0.794 | -0.0 | caught only by setting 2 | Q |  |
| c2_open | C2 | open, one side |  |  |  | 1.7894 | 0.550 | -0.0 | caught by setting 1 | -3 dB, Q |  |
| c2_short | C2 | short, one side |  |  |  | 0.7942 | 0.579 | -7.7 | caught by setting 1 | Q |  |
| c2_80 | C2 | -20 % | 2925 | 3945 | 1.3487 | 1.2166 | 0.817 | -0.0 | caught only by setting 2 | Q |  |
| c2_90 | C2 | -10 % | 3101 | 4338 | 1.3989 | 1.0924 | 0.768 | -0.0 | missed |  |  |
| c2_110 | C2 | +10 % | 3425 | 5225 | 1.5255 | 0.8949 | 0.693 | -0.0 | missed |  |  |
| c2_120 | C2 | +20 % | 3577 | 5746 | 1.6064 | 0.8155 | 0.663 | -0.0 | missed |  |  |
| sq_open | SQ | stuck open | 3267 | 3325 | 1.0178 | 1.5135 |  | 0.0 | caught only by setting 2 | -3 dB, Q | response: the phase never falls by 90 deg |
| sq_closed | SQ | stuck closed |  |  |  | 0.9864 | 0.728 | -0.0 | caught by setting 1 |  |  |
| sy_open | SY | stuck open | 3267 |  |  | 0.9864 | 0.728 | -0.0 | caught only by setting 2 |  |  |
| sy_closed | SY | stuck closed | 3267 | 4761 | 1.4573 | 1.3778 | 1.480 | -0.0 | missed | -3 dB, Q |  |
| sx_open | SX | stuck open | 3265 | 4761 | 1.4582 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| sx_closed | SX | stuck closed | 3267 | 4081 | 1.2492 | 1.0828 | 0.810 | -0.0 | caught only by setting 2 | Q |  |
| sx2_open | SX2 | stuck open | 3267 |  |  | 0.9864 | 0.728 | -0.0 | caught only by setting 2 |  |  |
| sx2_closed | SX2 | stuck closed |  |  |  | 0.3759 | 0.000 | 7.4 | outside the model | -3 dB, Q | runs past the rails at 3.4 us |
| s1_open | S1 | stuck open | 3267 | 4761 | 1.4573 |  |  |  | missed | passband | counts of the nominal run; no signal at the output in filter mode |
| s1_closed | S1 | stuck closed | 3292 | 4768 | 1.4484 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| s2_open | S2 | open, one side |  |  |  | 0.3413 | 0.449 | 7.7 | caught by setting 1 | -3 dB, Q |  |
| s3_open | S3 | open, one side |  |  |  | 0.8057 | 0.587 | -7.0 | caught by setting 1 | Q |  |
| limiter1_open | limiter 1 | open, one side | 3277 | 4761 | 1.4529 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| limiter1_short | limiter 1 | short, one side |  |  |  | 0.2238 | 0.315 | -0.0 | caught by setting 1 | -3 dB, Q |  |
| limiter2_open | limiter 2 | open, one side | 3267 | 4734 | 1.4490 | 0.9864 | 0.728 | -0.0 | missed |  |  |
| limiter2_short | limiter 2 | short, one side |  |  |  | 0.9741 | 0.585 | -4.7 | caught by setting 1 | Q |  |
| ota1_gain | OTA1 | DC gain -20 dB | 3268 | 4776 | 1.4614 | 0.9847 | 0.727 | -0.0 | missed |  |  |
| ota1_gbw | OTA1 | GBW halved | 3289 | 4737 | 1.4403 | 0.9942 | 0.747 | -0.0 | missed |  |  |
| ota2_gain | OTA2 | DC gain -20 dB | 3268 | 4764 | 1.4578 | 0.9861 | 0.728 | -0.0 | missed |  |  |
| ota2_gbw | OTA2 | GBW halved | 3287 | 4862 | 1.4792 | 0.9837 | 0.736 | -0.0 | missed |  |  |

## On the transistors

Three faults were run again on the transistors at tt (`signoff sim sweeps/faults.toml transistor_faults --corner tt --samples 0 -j 1`), with the network's units altered as the qscreen bench does and the model bench's transistor decks (TEST at 2 us, QT at 48 us, filter mode as the ac bench). rq_open opens one of the seven units of RQ's P string there. Each cell gives the model, then the transistors.

| Fault | Setting 1 (MHz) | Setting 2 (MHz) | Ratio | -3 dB (MHz) | Q | Test, model | Test, transistors |
|---|---|---|---|---|---|---|---|
| nominal | 0.9795, 0.9786 | 0.6721, 0.6739 | 1.4573, 1.4521 | 0.9864, 0.9900 | 0.728, 0.731 | passes | passes |
| rq_open | 0.9795, 0.9786 | 0.9030, 0.8646 | 1.0847, 1.1318 | 1.3963, 1.3961 | 1.976, 1.973 | caught only by setting 2 | caught only by setting 2 |
| r3_80 | 1.0940, 1.0929 | 0.8305, 0.8321 | 1.3172, 1.3133 | 1.2160, 1.2210 | 0.816, 0.820 | caught only by setting 2 | caught only by setting 2 |
| c1_120 | 0.8951, 0.8944 | 0.6558, 0.6571 | 1.3649, 1.3613 | 0.9765, 0.9797 | 0.794, 0.797 | caught only by setting 2 | caught only by setting 2 |
