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
about 1.45, reads Q while the process spread of w0 cancels. The tester's ratio limits and the
counter's second count are not built yet.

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
| count_lo, count_hi | in | 16 | count limits, held during a test |
| busy | out | 1 | test in progress |
| done | out | 1 | result valid |
| pass, fail | out | 1 | verdict |
| count | out | 16 | CLK cycles over 64 OSC periods |

## Modes

| PD | TEST | QT | Mode | Damping at VG1 | At VG2 | Limiter | OSC |
|---|---|---|---|---|---|---|---|
| 0 | 0 | x | filter | RQ, same side | | off | low |
| 0 | 1 | 0 | test, setting 1 | RX = 10 RQ, crossed | | first, at VG1 | clocked by CLK |
| 0 | 1 | 1 | test, setting 2 | RQ, and RY = 2 RQ crossed | RX2 = R, crossed | second, at VG2 | clocked by CLK |
| 1 | 0 | x | power-down | RQ, same side | | off | low |
| 1 | 1 | x | power-down | RX = 10 RQ, crossed | | off | low |

In power-down the OTAs and the bias are off, and the network keeps a DC path to the input, so it
rests at the input common mode. QT acts only with TEST high and PD low, so power-down holds the
network that TEST alone selects. Wake-up from PD release takes at most 0.50 us at any corner.

## Oscillation test

A test runs as follows:

- TEST must be high and PD low by the time start is asserted. The oscillation grows from TEST's
  rising edge.
- The counter ignores OSC for 2500 CLK cycles (50 us) after start, while the oscillation grows and
  settles. At the crossings where the limiter conducts most at rest it settles within 14 us of
  TEST rising.
- It arms on the first OSC rising edge after that and counts CLK cycles from there over the next
  64 OSC periods.
- OSC and start each pass two synchronising flip-flops, and a rising edge of start begins a new
  test from any state and clears done, pass, fail and count.
- After the 64th OSC rising edge done rises, with pass when count_lo <= count <= count_hi and with
  fail otherwise. done, pass, fail and count hold until the next start or reset.
- If no OSC rising edge comes for 1000 CLK cycles (20 us) while the counter arms or counts, the
  test ends with fail, so a dead or stuck oscillator ends a test about 70 us after start and never
  hangs the tester.
- rst_n low clears every output asynchronously.

At the typical 0.97 MHz a test takes about 50 + 1 + 66 = 117 us. A count is about
64 x 50 / fosc[MHz] cycles (3300 at 0.971 MHz), and the start phase adds one count of quantisation.

### Test limits

The limits come from the count-limit study, which draws 100,000 parts of the Verilog-A model with
the kit's global spread of resistors, capacitors and transistors and the mismatch of the osc
bench's 16-sample run, and counts each part at 27 C and 1.8 V. A good part has its -3 dB corner
within 0.75 to 1.30 MHz. The study sets the limits from the window's ends, mapped through the
population's median fosc / f3db of 0.983 and moved in by a guard band of 3 sigma of that ratio
(1.14 %).

| Limit | Count |
|---|---|
| count_lo | 2533 |
| count_hi | 4291 |

| Figure | Study | 95 % upper bound |
|---|---|---|
| test escape, per passed part | 0 ppm (0 parts) | 30.0 ppm |
| yield loss, per good part | 30 ppm (3 parts) | 77.5 ppm |

The three lost parts have corners of 1.288 to 1.297 MHz, inside the guard band at the window's
upper end. Two of the 100,000 parts are bad, both above 1.30 MHz, and both fail. The study's own
report lists every part with its parameters.

The limits hold at the test temperature alone. A part that is good at 27 C can leave the window at
the ends of the temperature range (see known limits), and one count at one temperature cannot
screen that.

## Results

The figures below come from CI's run of `signoff run signoff/biquad.toml` on a clean clone of main
at 9c725b7. The macro was simulated with jb_ota as its extracted layout (capacitance only) and the
other leaves as schematics, so signoff reports the rows as met on the schematic. ss_cold is ss, 1.62 V, -40 C with
the passives high, and ff_hot is ff, 1.98 V, 125 C with the passives low.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| f3db, -3 dB corner (MHz) | 0.75 to 1.30 | 0.989 | 0.799 | 1.232 | extracted OTA, schematic leaves |
| function, frequency at OSC (MHz) | 0.75 to 1.30 | 0.971 | 0.784 | 1.214 | extracted OTA, schematic leaves |
| osc_error (%) | -5 to +5 | -1.75 | -1.96 | -1.57 | extracted OTA, schematic leaves |
| osc_error_mismatch, 16 samples (%) | -5 to +5 | -2.38 to -1.42 | | | extracted OTA, schematic leaves |
| ota_pm, worse OTA (deg) | at least 55 | 78.6 | 81.5 | 75.0 | extracted OTA |
| cmfb_pm, worse OTA (deg) | at least 50 | 61.4 | 63.4 | 58.1 | extracted OTA |
| noise, 10 kHz to 1 MHz (uVrms) | at most 150 | 83.5 | | | extracted OTA, schematic leaves |
| wake (us) | at most 5 | 0.30 | 0.50 | 0.33 | extracted OTA, schematic leaves |
| ipd, CLK running (uA) | at most 10 | 0.62 | 0.54 | 2.28 | extracted OTA, schematic leaves |
| iactive (mA) | at most 2.0 | 1.52 | | | extracted OTA, schematic leaves |
| thd, 1 Vppd at 100 kHz (dBc, stretch) | at most -60 | -124.2 | -130.1 | -116.1 | extracted OTA, schematic leaves |
| osc_amplitude (Vppd, stretch) | 0.4 to 1.2 | 0.724 | 0.676 | 0.734 | extracted OTA, schematic leaves |
| startup (us) | at most 5 | 0.10 | 0.29 | 0.06 | extracted OTA, schematic leaves |

The model and the counter in the same run:

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| model_fosc (%) | -3 to +3 | -0.172 | -0.309 | -0.137 | model against the extracted OTA and schematic leaves |
| logic_bench, failed checks | 0 | 0 | | | RTL in Icarus around the model |
| logic_reset, unknown outputs | 0 | 0 | | | RTL in Icarus |
| flow_setup (ns) | at least 0 | 9.911 | | | routed counter, worst of slow and fast Liberty |
| flow_hold (ns) | at least 0 | 0.111 | | | routed counter, worst of slow and fast Liberty |
| flow_route, violations | 0 | 0 | | | routed counter |

The counter's rows sit at one corner because its benches and flow are digital runs. The counter
reading the transistor macro's OSC from start to done runs outside CI (`make -j3 counter_runs` at
9c725b7), because one run takes about an hour:

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| count | 2533 to 4291 | 3293 | 4085 | 2639 | RTL in d_cosim on the transistor macro |
| count against CLK cycles over the same 64 output periods | at most 1 | 0.31 | 0.39 | 0.52 | same runs |
| verdict | pass | pass | pass | pass | same runs |

## Curves

The frequency response at the three corners, from the ac bench (`signoff sim signoff/biquad.toml ac
--corner X`):

![Frequency response](frequency_response.png)

The oscillation after TEST rises at 2 us with a 10 mV input kick, and OSC while CLK runs, from the
osc bench at tt:

![Oscillation and OSC](oscillation.png)

The counts of the study's population with the limits:

![Count histogram](../study/count_histogram.png)

`make curves` runs those benches and writes the first two plots with doc/plot.py, and `make study`
writes the histogram.

## Area

| Part | Area (um2) | Source |
|---|---|---|
| jb_ota with its CMFB, drawn | 12,970 (123.9 x 104.6 um) | signoff's area figure of the layout |
| obt_counter | 8,326 die, 3,636 of cells | the stock flow on sky130hd, at 50 MHz |
| C1 and C2, 16 MIM units of 31.5 x 31.5 um | 15,876 | plate area alone |
| R1, R2, R3 and RQ, 74 units of 2 x 11.1 um | 1,643 | body area alone |
| RX, 14 units of 2 x 122 um | 3,416 | body area alone |
| macro, estimate | at least 46,900 | two OTAs and the passives above |

The macro's figure is an estimate and a lower bound. It leaves out the spacing and heads of the
resistors, the MIM spacing, the bias, the switches, the limiter, the comparator, the control and
the routing, none of which is drawn yet.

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
- The kit's res_high_po model has its voltage coefficient commented out and its MIM model is
  linear, so the THD figures hold the transistors' distortion alone.
- ngspice's devices are silent in transient, so the noise figure comes from .noise alone.
