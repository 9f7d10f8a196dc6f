# jasper-biquad datasheet

jasper-biquad is a 1 MHz, second-order Butterworth, fully differential anti-alias filter macro for
SKY130. It is a Tow-Thomas active-RC biquad (R = 20 kOhm, C = 8.0 pF, RQ = 0.70 R) with two fully
differential two-stage OTAs, each with its own resistive-averaging CMFB, and a beta-multiplier bias.
It runs from 1.62 to 1.98 V over -40 to 125 C and has no trim, so every figure is untrimmed.

For production test the TEST pin swaps the damping resistor for a crossed resistor of ten times its
value, which gives a Q near -7, and a limiter from OUT1 into the first virtual ground holds the
amplitude. The biquad then oscillates close to its pole frequency, and a StrongARM comparator
clocked by CLK squares the output at OSC. The counter obt_counter counts CLK over 64 OSC periods
and compares the count with two limits, so a tester reads pass or fail instead of sweeping the
response.

With QT high as well the test mode takes its second setting, which reads Q. The damping resistor
RQ stays in through its filter-mode switch, a crossed RY = 2 RQ halves the net damping, and a
crossed RX2 = R with a second limiter at the second virtual ground keeps the oscillation going. The
frequency is then w0 sqrt(1 - 1/Qd^2) with Qd = 2Q, so the ratio of the two settings' counts,
about 1.45, reads Q while the process spread of w0 cancels. The counter runs both settings and
judges the ratio against two limits set by the count-limit study (see Test limits).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | differential input, common mode VDD/2 +- 0.1 V from the driving stage |
| OUTP, OUTN | analog out | low-pass output, common mode VDD/2, 2 pF each side |
| PD | digital in | power-down, active high |
| TEST | digital in | oscillation test mode, active high |
| QT | digital in | second setting of the test mode (Q screen), active high, acts only with TEST high and PD low |
| CLK | digital in | 50 MHz comparator clock |
| OSC | digital out | squared oscillation, retimed on the CLK falling edge, low outside test mode |

The test counter obt_counter is a separate digital block on sky130hd, clocked by the same CLK.

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 50 MHz reference, the macro's CLK |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | a rising edge starts a test |
| osc | in | 1 | OSC from the macro |
| count_lo, count_hi | in | 16 | count limits for count1, held during a test |
| ratio_lo, ratio_hi | in | 16 | ratio limits in units of 2^-12, held during a test |
| qt | out | 1 | the macro's QT, high from the end of count1 until done |
| busy | out | 1 | test in progress |
| done | out | 1 | verdicts valid |
| pass, fail | out | 1 | overall verdict |
| count_pass, ratio_pass | out | 1 | verdict of each screen |
| count1, count2 | out | 16 | CLK cycles over 64 OSC periods in each setting |

## Modes

| PD | TEST | QT | Mode | Damping at VG1 | At VG2 | Limiter | OSC |
|---|---|---|---|---|---|---|---|
| 0 | 0 | x | filter | RQ, same side | | off | low |
| 0 | 1 | 0 | test, setting 1 | RX = 10 RQ, crossed | | first, at VG1 | clocked by CLK |
| 0 | 1 | 1 | test, setting 2 | RQ, and RY = 2 RQ crossed | RX2 = R, crossed | second, at VG2 | clocked by CLK |
| 1 | 0 | x | power-down | RQ, same side | | off | low |
| 1 | 1 | x | power-down | RX = 10 RQ, crossed | | off | low |

In power-down the OTAs and the bias are off, and the network keeps a DC path to the input, so it
rests at the input common mode. In both test settings R1 is open (its switches follow TEST and not
PD), so the oscillation does not see the input. QT acts only with TEST high and PD low, so power-down holds the
network that TEST alone selects. Wake-up from PD release takes at most 0.50 us at any corner.

## Oscillation test

### Input during the test

INP and INN are disconnected from the oscillator in test mode. The driving stage may hold any DC
level within the input common-mode range of VDD/2 +- 0.1 V, with up to 100 mV differential, or a
signal that stays within that range. In the input_move bench (transistors, CI's corners) the input
stepped from VDD/2 to 100 mV differential at a common mode of VDD/2 + 0.1 V while the macro
oscillated, and setting 1's frequency and the count ratio moved by less than 0.001 % at tt,
ss_cold and ff_hot, against the project's own bound of 0.2 %. Each input must stay at least 0.25 V
below VDD, because R1's open PMOS switches are low-threshold devices whose gates sit at VDD: at
ff_hot an input at VDD leaks 24 uA into the first virtual ground and moved the count ratio +3.4 %
(design review, case R28). A driving stage whose output rails in its own power-down must therefore
stay powered during the test. A part needs no kick: its offsets,
or any differential state the filter holds when TEST rises, start the oscillation. The testbenches
hold 10 mV differential at the input before TEST rises, because the simulated netlist is exactly
symmetric.

### Sequence

A test runs as follows:

- TEST must be high and PD low by the time start is asserted. The oscillation grows from TEST's
  rising edge.
- The counter ignores OSC for 2500 CLK cycles (50 us) after start, while the oscillation grows and
  settles. At the crossings where the limiter conducts most at rest it settles within 14 us of
  TEST rising.
- It arms on the first OSC rising edge after that and counts CLK cycles from there over the next
  64 OSC periods (count1).
- It then raises qt, which drives the macro's QT, ignores OSC for another 2500 cycles while setting
  2 settles, and counts setting 2 the same way (count2).
- OSC and start each pass two synchronising flip-flops, and a rising edge of start begins a new
  test from any state, lowers qt and clears every verdict and count.
- After setting 2's 64th OSC rising edge qt falls and done rises. count_pass is high when
  count_lo <= count1 <= count_hi, ratio_pass when count1 x ratio_lo <= count2 x 4096 <=
  count1 x ratio_hi, and pass when both are, with fail otherwise. The outputs hold until the next
  start or reset.
- If no OSC rising edge comes for 1000 CLK cycles (20 us) while the counter arms or counts, the
  test ends with fail, so a dead or stuck oscillator ends a test about 70 us after start, or after
  qt rises, and never hangs the tester.
- rst_n low clears every output asynchronously.

At the typical 0.979 MHz a test takes about 50 + 67 + 50 + 97 = 264 us. A count is about
64 x 50 / fosc[MHz] cycles (3269 at 0.979 MHz), and the start phase adds one count of quantisation.

### Test limits

The limits come from the count-limit study (`make study`), which draws 100,000 parts of the
Verilog-A model with the kit's global spread of resistors, capacitors and transistors and the
mismatch of the osc bench's 16-sample run, and further parts in the tails of both windows, weighted
back to the true distribution. A good part has its -3 dB corner within 0.75 to 1.30 MHz and its Q
within 0.707 +- 10 % at every temperature and supply of the specification, judged at -40, 27 and
125 C, each at 1.62, 1.8 and 1.98 V. The resistors' drift over temperature is deterministic, so
one count at the tester's condition screens it. Each limit is its window's end mapped through the
population's median ratio, moved inwards by a guard band of 3 sigma of that ratio and by its
largest shift over the tester's condition. A part passes when count_lo <= count1 <= count_hi and
count1 x ratio_lo <= 4096 x count2 <= count1 x ratio_hi.

| Tester's condition | Value |
|---|---|
| temperature | 27 +- 3 C |
| supply | 1.8 V +- 1 % |
| CLK | 50 MHz |

| Limit | Value | Guard band | Shift over the tester's condition |
|---|---|---|---|
| count_lo, from 1.30 MHz | 2583 | 0.740 % | 0.161 % |
| count_hi, from 0.75 MHz | 4038 | 0.742 % | 0.152 % |
| ratio_lo, from Q = 0.778 | 5617 (1.3713) | 0.793 % | 0.005 % |
| ratio_hi, from Q = 0.636 | 6811 (1.6628) | 0.781 % | 0.002 % |

Escape and yield loss of both screens together, each with its one-sided 95 % upper bound (study at
fa68e03, model):

| Guard band | Counts | Ratios | Escape per passed part | Escape per bad part | Yield loss |
|---|---|---|---|---|---|
| 0 sigma | 2564..4069 | 5573..6864 | 5.1 ppm (11.8) | 2.7 % (6.4) | 24 ppm (31) |
| 1 sigma | 2571..4059 | 5588..6847 | 0.6 ppm (5.9) | 0.3 % (3.2) | 58 ppm (67) |
| 2 sigma | 2577..4049 | 5603..6829 | 0.1 ppm (5.0) | 0.04 % (2.7) | 97 ppm (108) |
| 3 sigma, the limits | 2583..4038 | 5617..6811 | 0 (4.9) | 0 (2.6) | 145 ppm (158) |

Every escape and loss comes from the corner screen. The Q screen fails no good part and passes no
bad one: Q's spread is mismatch alone (0.25 %), because every R and every C of the network are
ratios of like units, and none of the parts drawn 33 and 44 sigma out beyond the Q window passes.
The bounds come from the tails drawn on purpose, not from the population's size. The project's
goal of an escape bound below 10 ppm at a yield loss below 100 ppm is met with a 1 or 2 sigma
guard band and not with the 3 sigma band of the limits. The study's report (study/report.md) lists
every misclassified part.

### Q screen

With QT high as well, the macro oscillates in its second setting near 0.69 w0, and the ratio of the
two settings' counts reads Q while the process spread of w0 cancels. The elements move the ratio at
different rates, RQ about twice as strongly as R2, R3, C1 and C2 because RQ and the crossed RY take
their difference, so no pair of ratio limits is exactly Q +- 10 % for every element, and the Q
screen acts as a defect screen. In the study's equations (model, 27 C, 1.8 V) the ratio leaves its
limits at these moves:

| Element | Leaves ratio_lo (Q high) | Leaves ratio_hi (Q low) |
|---|---|---|
| R2, R3 | x 0.88, Q +6.9 % | x 1.23 to 1.24, Q -10.4 % |
| RQ | x 1.032, Q +3.3 % | x 0.947, Q -5.4 % |
| C1 | x 1.14, Q +6.5 % | x 0.81, Q -10.0 % |
| C2 | x 0.88, Q +6.8 % | x 1.24, Q -10.3 % |
| RY (sets no Q) | x 0.94 | x 1.13 |

A test of both settings holds TEST high throughout, and the counter raises QT after the first count
(see "Sequence"). Setting 2 settles within 1 % of its amplitude at most 4.7 us after QT at the CI
corners and the crossings (qratio), and 6.7 us after TEST and QT rise together from filter mode
(14.0 us for a part at Q -10 % from C2; qscreen and qscreen_lowered at tt), inside the counter's 2500-cycle hold-off.

The transistors' figures of setting 2 (qratio and input_move benches in CI's run at 56a8b78, the four
qscreen benches in CI's run at 1b76b66, and the mismatch runs at two more seeds outside CI):

| Figure | Limit of the own row | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| count ratio, setting 2 to setting 1 | 1.42 to 1.48 | 1.4518 | 1.4562 | 1.4459 |
| count ratio's move with the input stepped to 100 mV, common mode + 0.1 V (%) | -0.2 to +0.2 | -0.0002 | -0.0003 | -0.0001 |
| count ratio over 16 mismatch samples at tt | sigma/mean at most 1.08 % | 0.31 % (CI), 0.28 and 0.24 % (seeds 211, 307) | | |
| ratio at RQ x 1.1 (Q +10 %) | at most 1.42 | 1.259 | 1.263 | 1.254 |
| ratio at C1 x 0.81 (Q -10 %) | at least 1.48 | 1.627 | 1.629 | 1.625 |
| ratio's move at RQ x 0.9, R2 x 0.8, R3 x 0.8, C1 x 1.2, C2 x 1.2 (%) | signs of the Q error | +40.4, -9.7, -9.6, -6.3, +10.1 | +40.2, -9.7, -9.6, -6.2, +10.0 | +40.2, -9.5, -9.4, -6.4, +10.5 |
| OSC edges against output periods in setting 2, 16 periods in two windows of 8 | 0 | 0 | 0 | 0 |

### Fault coverage

A fault campaign on the model (`make faults`, study/faults.md) injects 80 faults into copies of the
model fitted at tt: every resistor string open, shorted on one side and at +-10 and +-20 %, both
capacitor arrays likewise, every switch stuck open and closed, both limiters open, and each OTA
with 20 dB less gain or half its GBW. Each fault runs in both settings and in filter mode and is
judged against the limits above.

| Faults | Number | Caught by setting 1 | Caught only by setting 2 | Missed | Outside the model |
|---|---|---|---|---|---|
| filter elements, breaking a window | 22 | 10 | 10 | 2 | 0 |
| filter elements, in both windows | 24 | 1 | 3 | 20 | 0 |
| test-only elements, breaking a window | 5 | 2 | 1 | 1 | 1 |
| test-only elements, in both windows | 29 | 0 | 8 | 19 | 2 |

Of the faults in filter elements that break the -3 dB or the Q window, setting 1 alone catches 10
of 22 (45 %) and both settings catch 20 of 22 (91 %). Three faults that break a window pass both
settings: R1 shorted on one side (Q 0.623) and R1's input switch stuck open (no signal), because
R1 is open in test mode, and RY's switch stuck closed (Q 1.48), because RY then damps the filter
from behind the damping switch. A gain check in filter mode at the tester would catch all three;
it is not part of this test. Of the 34 faults in test-only elements (RY, RX, RX2, RL, both
limiters and their switches), 8 fail a filter that keeps both windows, the yield that the test
circuitry can cost. Three faults rerun on the transistors (`make fault_transistors`: one RQ unit
open, R3 at 0.8 R, C1 at 1.2 C) give the model's verdicts, caught only by setting 2 each, with
ratios of 1.132, 1.313 and 1.361 against the model's 1.085, 1.317 and 1.365.

## Results

The figures below come from CI's run of `signoff run signoff/biquad.toml` on a clean clone of main at 56a8b78.
The macro was simulated with jb_ota as its extracted layout (capacitance only) and the other leaves
as schematics, so signoff reports the rows as met on the schematic. ss_cold is ss, 1.62 V, -40 C
with the passives high, and ff_hot is ff, 1.98 V, 125 C with the passives low.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, frequency counted at OSC | 0.75 to 1.30 MHz | 0.979 | | | met |
| function | 0.75 to 1.30 MHz | 0.979 | 0.789 | 1.221 | met |
| f3db, -3 dB corner | 0.75 to 1.30 MHz | 0.990 | 0.799 | 1.234 | met |
| ota_pm, worse OTA | at least 55 deg | 76.5 | 79.5 | 73.1 | met, extracted OTA |
| cmfb_pm, worse OTA | at least 50 deg | 59.9 | 61.9 | 56.8 | met, extracted OTA |
| noise, 10 kHz to 1 MHz | at most 150 uVrms | 82.4 | | | met |
| wake | at most 5 us | 0.36 | 0.54 | 0.38 | met |
| ipd, CLK running | at most 10 uA | 0.62 | 0.54 | 2.87 | met |
| iactive | at most 2.0 mA | 1.52 | | | met |
| osc_error | -5 to +5 % | -1.13 | -1.26 | -0.98 | met |
| osc_error_mismatch, 16 samples at tt | -5 to +5 % | -1.49 to -0.85 | | | met |
| thd, 1 Vppd at 100 kHz (stretch) | at most -60 dBc | -124.8 | -130.6 | -117.1 | met |
| osc_amplitude (stretch) | 0.4 to 1.2 Vppd | 0.716 | 0.666 | 0.728 | met |
| startup, worse of the 20 us and 1 us ramps | at most 5 us | 0.11 | 0.29 | 0.06 | met |

The model and the counter in the same run:

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| model_fosc, setting 1 (%) | -3 to +3 | 0.096 | -0.038 | 0.132 | model against the extracted OTA and schematic leaves |
| model_fosc2, setting 2 (%) | -3 to +3 | -0.266 | -0.423 | -0.140 | same |
| model_ratio, count ratio (%) | -0.5 to +0.5 | 0.363 | 0.386 | 0.273 | same |
| model_f3db, -3 dB corner (%) | -1 to +1 | -0.374 | -0.447 | -0.353 | same |
| logic_bench, failed checks | 0 | 0 | | | RTL in Icarus around the model, with the study's limits; one listed miss (C1 x 0.81, Q -9.8 %, passes) |
| logic_reset, unknown outputs | 0 | 0 | | | RTL in Icarus |
| flow_setup (ns) | at least 0 | 3.905 | | | routed counter of both settings, worst of three Liberty corners |
| flow_hold (ns) | at least 0 | 0.111 | | | routed counter of both settings, worst of three Liberty corners |
| flow_route, violations | 0 | 0 | | | routed counter |

The counter's rows sit at one corner because its benches and flow are digital runs, and its
figures come from the runs named in the project's overview, "Test counter". The counter reading the
transistor macro's OSC from start to done runs outside CI (`make counter_q_runs` at tt), because one
run through both settings takes two to three hours. Its run at tt read count1 3269 and count2 4748
(ratio 1.4524), within 0.15 and 0.27 of the CLK cycles over the same output periods, and raised
pass on both screens 263.6 us after start. The runs at 9c725b7, with the
counter of setting 1 alone and the limits of that time (2533 to 4291), read:

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| count | 2533 to 4291 | 3293 | 4085 | 2639 | RTL in d_cosim on the transistor macro |
| count against CLK cycles over the same 64 output periods | at most 1 | 0.31 | 0.39 | 0.52 | same runs |
| verdict | pass | pass | pass | pass | same runs |

ss_cold and ff_hot are not the tester's condition, so their counts are not judged against the
present limits, which hold for a count at 27 C and 1.8 V.

## Curves

The frequency response at the three corners, from the ac bench (`signoff sim signoff/biquad.toml ac
--corner X`):

![Frequency response](frequency_response.png)

Setting 1 after TEST rises at 2 us from the 10 mV differential state that the bench holds at the
input, and OSC while CLK runs, from the osc bench at tt (the run stops once OSC has risen 19 times):

![Oscillation and OSC](oscillation.png)

Setting 2 from rest, TEST and QT rising together at 2 us, and OSC while CLK runs from 22 us, from
the qscreen bench at tt:

![Setting 2 and OSC](oscillation_setting_2.png)

The counts and count ratios of the study's population with the limits:

![Count histogram](../study/count_histogram.png)

`make curves` runs those benches and writes the first three plots with doc/plot.py, and
`make study` writes the histogram.

## Area

| Part | Area (um2) | Source |
|---|---|---|
| jb_ota with its CMFB, drawn | 12,970 (123.9 x 104.6 um) | signoff's area figure of the layout |
| obt_counter | 25,842 die, 10,809 of cells | the stock flow on sky130hd, at 50 MHz |
| C1 and C2, 16 MIM units of 31.5 x 31.5 um | 15,876 | plate area alone |
| R1, R2, R3, RQ, RY, RX2 and RL, 132 units of 2.85 x 16.32 um | 6,140 | body area alone |
| RX, 14 segments of 1.41 x 85.65 um | 1,691 | body area alone |
| both limiters' dividers, 24 segments of 1.41 x 85.65 um | 2,898 | body area alone |
| macro, estimate | at least 52,545 | two OTAs and the passives above |

The macro's figure is an estimate and a lower bound. It leaves out the spacing and heads of the
resistors, the MIM spacing, the bias, the switches, the limiters' transistors, the comparator, the
control and the routing, none of which is drawn yet.

## Known limits

- The passive spread is wider than the -3 dB window, and the specification provides no trim. At
  four crossings outside CI the corner misses the window: 0.737 MHz at ss, 1.62 V, 125 C with the
  passives high, 1.338 MHz at ff, 1.98 V, -40 C with the passives low, 1.350 MHz at ss, 1.62 V,
  -40 C with the passives low and 0.729 MHz at ff, 1.98 V, 125 C with the passives high. The
  frequency at OSC follows (0.725, 1.311, 1.322 and 0.718 MHz).
- At ff, 1.62 V, 125 C with the input common mode 0.1 V off, the ac bench's operating point reads
  20.1 mV of output common-mode error against the project's own 20 mV row, from the CMFB's
  systematic offset.
- The limiter's conductance at rest reads 2.39 uS at ss, 1.62 V, 125 C and 3.69 uS at ff, 1.62 V,
  125 C against its own 2 uS budget, because IREF grows hot. The oscillation still starts and
  settles there.
- The counter has run against the transistors through both settings at tt alone. ss_cold and
  ff_hot are not run.
- The kit's res_high_po model has its voltage coefficient commented out and its MIM model is
  linear, so the THD figures hold the transistors' distortion alone.
- ngspice's devices are silent in transient, so the noise figure comes from .noise alone.
