# jasper-biquad

jasper-biquad is a 1 MHz, second-order Butterworth, fully differential anti-alias filter macro for
SKY130. It is a Tow-Thomas active-RC biquad with two fully differential two-stage OTAs, each with its
own resistive-averaging CMFB, fed by a beta-multiplier bias. For production test the TEST pin turns
the biquad into an oscillator near its pole frequency, and a StrongARM comparator clocked by CLK
squares the oscillation, so a tester reads a period count at OSC instead of sweeping the response.
With QT high as well, the test mode takes a second damping setting whose frequency depends on Q, so
the ratio of the two settings' counts screens Q as the first count screens the corner frequency.
The supply range is 1.62 to 1.98 V and the junction range -40 to 125 C.

The macro is at its fifth milestone. Every analog block and the control logic are transistors of
the kit, and the filter, both test settings and the comparator meet the specification's rows and
the project's own at tt, ss_cold and ff_hot and over 16 mismatch samples. One OTA with its CMFB
(jb_ota) is drawn in Magic, passes DRC and LVS, and every bench of the macro simulates its
extraction. The other leaves are still schematics. A Verilog-A model fitted from block runs
follows the transistors' frequency in both test settings, the count ratio and the -3 dB corner;
the test counter obt_counter is SystemVerilog taken through the stock OpenROAD flow, and a
count-limit study over 100,000 model parts and their tails, each judged at three temperatures and
three supplies, sets its count and ratio limits. The datasheet is doc/datasheet.md.

## Block diagram

```
                 R1            C1 || limiter 1               C2 || RL + limiter 2
   INP/INN ---/\/\/---+----------||----------+        +--------||--------+
                      |     +----------+     |  R3    |     +----------+ |
                      +-----| OTA1     |-----+-/\/\/--+-----| OTA2     |-+---+--- OUTP/OUTN
                      | VG1 | CMFB     | OUT1         | VG2 | CMFB     |     |
                      |     +----------+              |     +----------+     |
                      +-- RQ, same side (filter, setting 2), switched by SQ  |
                      +-- RY = 2 RQ, crossed, meets RQ at SQ (setting 2)     |
                      +-- RX = 10 RQ, crossed (setting 1)       RX2 = R, crossed at VG2 (setting 2)
                      +-------------------- R2, crossed ---------------------+
                                                                             |
   bias: beta multiplier, start-up, PD -> IB1, IB2, IREF, IREF2, VCM   comparator <-+
   control: PD, TEST, QT, CLK buffers, EN, SET2, CROSS, EN1, latch clock gate
            -> CLK_CMP -> StrongARM -> retiming -> OSC
```

R1's switches at VG1 open it in both test settings, so the oscillator never sees the input.
Each limiter is a common-gate PMOS and NMOS per side into the virtual ground on the same side.
Their gates come from replicas biased from IREF (IREF2) at divider taps VDD/2 +- VDD/12, so the
oscillation is limited at a threshold set by the supply and not by the transistors' threshold. The
first works from OUT1 in setting 1; the second works from OUT2 through RL = R/2 in setting 2, which
caps its slope.

In setting 2 the filter's own damping branch (RQ through its switch SQ) stays in, and a crossed
RY = 2 RQ, whose switch meets RQ at SQ, halves the net damping at VG1 (Qd = 2Q). A crossed RX2 = R
at VG2 starts the oscillation and the second limiter holds it. The oscillation then runs at
w2 = w0 sqrt(1 - 1/(4 Q^2)), about 0.69 w0, so the count ratio, about 1.45, reads Q while w0's
process spread cancels. doc/design_review.rst, section "The Q screen", gives the cases that led
there.

## Results

Every figure below comes from CI's run, `.ci/run` on a clean clone of main, which runs `signoff run
signoff/biquad.toml` (and signoff/ota.toml for the drawn OTA), unless the row says otherwise. In it
jb_ota is its extracted layout (capacitance only, fingers merged, see below) and the other leaves
are schematics; signoff prints such rows as met "on the schematic", because the macro as a whole is
not drawn. Model rows compare the Verilog-A model with those transistors. That run was at 1b76b66 and
ended in SIGNOFF PASS for signoff/ota.toml and for signoff/biquad.toml (68 of 68 rows, 5 of 5
planted faults). Every figure outside the four qscreen benches is the same to the last digit as in
CI's run at 4c15492 (values.csv compared).

### Q screen (test setting 2)

The Q screen's figures come from the qratio bench (setting 1 from TEST at 2 us, then setting 2 from
QT at 48 us, CLK held low), the qscreen and qscreen_later benches (setting 2 from rest, with CLK
running over two windows of 8 periods), the qscreen_raised and qscreen_lowered benches (the
network's elements moved one at a time, up and down in Q, with CLK held low, each against its own
nominal pair of settings) and the input_move bench (both settings with the input stepped while
oscillating), all on the transistors, and the model bench. The Q screen runs as four decks so that
no run is long (design notes, "The qscreen bench's time-out").

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| q_ratio, count ratio of setting 2 to setting 1 | 1.42 to 1.48 | 1.4518 | 1.4562 | 1.4459 | qratio, transistors |
| q_ratio_mismatch, sigma/mean over 16 samples at tt | at most 1.08 % | 0.31 % | | | qratio, transistors |
| q_ratio_samples, every sample | 1.42 to 1.48 | 1.4432 to 1.4598 | | | qratio, transistors |
| q_settle, setting 2 settled after QT | at most 50 us | 2.8 | 4.5 | 1.9 | qratio, transistors |
| q_rail_margin, both OTAs in both settings | at least 0.1 V | 0.61 | 0.52 | 0.69 | qratio, transistors |
| osc_input_move, setting 1 with the input stepped to 100 mV, common mode + 0.1 V | -0.2 to +0.2 % | 0.0000 | 0.0000 | 0.0000 | input_move, transistors |
| q_input_move, the count ratio, the same step | -0.2 to +0.2 % | -0.0002 | -0.0003 | -0.0001 | input_move, transistors |
| q_start, setting 2 settled from rest (TEST and QT together) | at most 50 us | 6.7 | 8.4 | 5.4 | qscreen, transistors |
| q_low_start, the same at C2 x 1.235 (Q -10 %) | at most 50 us | 14.0 | 17.4 | 14.2 | qscreen_lowered, transistors |
| q_edge_error, OSC edges against output periods, first 8 periods (CLK from 22 us) | at most 0 | 0 | 0 | 0 | qscreen, transistors |
| q_edge_error_later, the same over 8 later periods (CLK from 44 us) | at most 0 | 0 | 0 | 0 | qscreen_later, transistors |
| q_high_reads, ratio at RQ x 1.1 (Q +10 %) | at most 1.42 | 1.259 | 1.263 | 1.254 | qscreen_raised, transistors |
| q_low_reads, ratio at C1 x 0.81 (Q -10 %) | at least 1.48 | 1.627 | 1.629 | 1.625 | qscreen_lowered, transistors |
| q_low_amplitude at C1 x 0.81 | at least 0.4 Vppd | 0.78 | 0.73 | 0.78 | qscreen_lowered, transistors |
| q_sign_rq, ratio's move at RQ x 0.9 | at least +2 % | +40.4 | +40.2 | +40.2 | qscreen_lowered, transistors |
| q_sign_r2, R2 x 0.8 | at most -2 % | -9.7 | -9.7 | -9.5 | qscreen_raised, transistors |
| q_sign_r3, R3 x 0.8 | at most -2 % | -9.6 | -9.6 | -9.4 | qscreen_raised, transistors |
| q_sign_c1, C1 x 1.2 | at most -2 % | -6.3 | -6.2 | -6.4 | qscreen_raised, transistors |
| q_sign_c2, C2 x 1.2 | at least +2 % | +10.1 | +10.0 | +10.5 | qscreen_lowered, transistors |
| model_ratio, count ratio, model against transistors | -0.5 to +0.5 % | 0.363 | 0.386 | 0.273 | model |
| model_fosc2, setting 2's frequency | -3 to +3 % | -0.266 | -0.423 | -0.140 | model |

Every element moves the ratio with the sign of its Q error: a higher Q lowers the ratio. RQ reads
about twice as strongly as R2, R3, C1 and C2, because RQ and the crossed RY = 2 RQ take their
difference (design review, cases Q6 and Q18). The q_ratio window of 1.42 to 1.48 is the project's
own bound on the transistors; the tester's ratio limits come from the study (Count limits). At
seeds 211 and 307 outside CI the ratio's spread over 16 samples was 0.28 and 0.24 % (design review,
"Mismatch at two more seeds, R1 open in test mode").

### The specification's rows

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
| model_fosc, setting 1, model against transistors | -3 to +3 % | 0.096 | -0.038 | 0.132 | met, model |
| logic_bench, failed checks around the model | 0 | 0 | | | met, with one listed miss (Test counter) |
| logic_reset, unknown outputs after reset | 0 | 0 | | | met |
| flow_setup, worst of three corners | at least 0 ns | 3.905 | | | met (Test counter, flow) |
| flow_hold, worst of three corners | at least 0 ns | 0.111 | | | met (Test counter, flow) |
| flow_route, DRC and antenna violations | 0 | 0 | | | met (Test counter, flow) |

The kit's res_high_po model has its voltage coefficient commented out and its MIM model is linear,
so the THD figures hold the transistors' distortion alone. They are circuit distortion and not a
simulator floor: in runs of the thd bench's deck at tt outside CI with 0.5, 1 and 2 Vppd, HD3 rose
from -136.7 to -124.2 to -111.0 dBc, 12.5 and 13.2 dB for each 6 dB of output.

### The project's own rows

The project's own rows in signoff/biquad.toml hold what the design reviews asked for:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| startup_common_mode, both OTAs at VDD/2 after each ramp | at most 20 mV | 10.7 | 13.2 | 10.9 |
| wake_common_mode, input common mode 0.1 V above and below | at most 20 mV | 10.7 | 13.2 | 10.9 |
| wake_current, input common mode 0.1 V above and below | at least 0.5 mA | 1.52 | 1.03 | 2.34 |
| ipd_test_held, power-down with TEST and QT high, CLK running | at most 10 uA | 0.63 | 0.54 | 3.02 |
| osc_idle, OSC before TEST rises with CLK running | at most 0.2 V | 0.0 | 0.0 | 0.0 |
| osc_edge_error, OSC edges against output periods | at most 0 | 0 | 0 | 0 |
| osc_edge_error_mismatch, 16 samples at tt | at most 0 | 0 in every sample | | |
| osc_runts, OSC pulses a counter could miscount, comparator input ramped through its offset | at most 0 | 0 | 0 | 0 |
| osc_runts_mismatch, 16 samples at tt | at most 0 | 0 in every sample | | |
| osc_band, the comparator's non-monotonic band | at most 7 uV | 0 | 0 | 0 |
| osc_band_mismatch, 16 samples at tt | at most 7 uV | 0 to 3 | | |
| comparator_noise_floor, input-referred kT/C estimate | at least 70 uV | 98.1 | 79.0 | 121.1 |
| op_common_mode_ac, operating point | at most 20 mV | 11.1 | 13.8 | 11.3 |
| op_common_mode_stab, _noise, _thd, operating point | at most 20 mV | 10.7 | 13.2 | 10.9 |
| op_supply_ac, _stab, _noise, _thd, operating point | 0.8 to 2.6 mA | 1.52 | 1.03 | 2.34 |
| fold_cascode_headroom, VDS of the fold cascodes | at least 0.2 V | 0.45 | 0.59 | 0.24 |
| cmfb_returns, common-mode excursion left after a kick | at most 0.1 | 0.0 | 0.0 | 0.0 |
| limiter_knee_high and _low, limiter current at the tap against the replica | 0.9 to 1.1 | 1.00, 1.01 | 0.94, 0.99 | 1.05, 1.04 |
| limiter_rest, conductance at rest, virtual ground 50 mV off | at most 2 uS | 0.86 | 0.45 | 1.97 |
| limiter_off, conductance in filter mode | at most 1 nS | 0.002 | 0.002 | 0.003 |
| limiter_headroom | at least 0.1 V | 0.35 | 0.16 | 0.52 |
| model_damping_switch, fitted on-resistance of SQ | at most 70 Ohm | 12.1 | 53.4 | 8.3 |
| model_f3db, model against transistors | -1 to +1 % | -0.374 | -0.447 | -0.353 |

The limiter rows judge the first limiter's cell, which the second repeats on IREF2.

The drawn OTA has its own configuration, signoff/ota.toml, of kind analog. In CI's run it is DRC
clean in KLayout and in Magic's full rules, matches its schematic in LVS, and its open-loop DC gain
with the CMFB closed, loaded by 2 pF and two 20 kOhm branches a side, is 82.5, 82.7 and 77.7 dB at tt,
ss_cold and ff_hot against its own row of at least 70 dB. Its area is 12,970 um2 (123.9 x 104.6 um), from signoff's
area figure.

![Drawn OTA](doc/jb_ota_layout.png)

Magic extracts one transistor per finger, which made the transient benches about eight times
slower, so the Makefile merges parallel fingers into one device with nf fingers, keeping every
extracted capacitor (layout/merge_fingers.py, with its tests), and signoff simulates that netlist
as the project's own extraction. The kit's Magic rules also extract the metal4-to-metal3 overlap
inside every MIM as if the top plate did not shield it (87 fF across each Miller capacitor), so
layout/mim_overlap.py takes each plate's area times the kit's 84.03 aF/um2 off that capacitance
first; signoff/pending keeps this as a 'tool:' row.

`make -k -j6 crossings` runs the shortest benches at the five crossings outside CI. They were run
again on the network with R1 opening in test mode (all but the model bench, whose crossing runs feed
the study); their figures, misses too, are in the design review ("Crossings with R1 open in test
mode"), and signoff/pending lists the misses.

CI's wall time depends on the machine, and it is past the 30 minutes that CI aims at. A whole
`.ci/run` on a clean clone of main at 8c3075b, with an empty HOME, took 43 minutes on an idle
machine with 8 cores (2560 s: signoff/biquad.toml's spec check 2211 s, planted faults 242 s). On a
machine about twice as slow, two runs at 4c15492 took 86 and 84 minutes and failed: the one qscreen
deck of that time had not finished after its 25 minutes at tt and ss_cold. The Q screen now runs as
four shorter decks, and the osc and power benches have signoff's longest time-out of 30 minutes
(design notes, "The qscreen bench's time-out"). On a slower machine again, `.ci/run` at 1b76b66
took 109 minutes (6514 s: spec check 5695 s, planted faults 582 s) and ended in SIGNOFF PASS for
both configurations. There the longest runs were osc at ss_cold (1360 s), power at ss_cold (1282 s)
and qscreen_later at ss_cold (1211 s). Runs start in the order of the rows that need them, locked rows
first, so the Q screen's rows come first among the project's own.
The logic and flow rows sit at one corner, because the counter's benches and the flow are digital
runs that no analog corner bears on.

## Model

model/jb_biquad.va is a continuous-time Verilog-A model for OpenVAF (`make model`). It holds the
two integrators with their OTAs (a dominant pole from the fitted DC gain and GBW), the resistor
network with its switches' on-resistance, the virtual-ground capacitance, both limiters as
common-gate pairs in an EKV form, each with its current behind one fitted pole, RL, both test
settings under TEST and QT, and the comparator as a continuous function of the output. The model
bench (model/bench.py, a command bench) runs the blocks at each corner through signoff (the resistor
and capacitor strings, the switches in filter mode and in both settings, each OTA on its bias
output loaded by 2 pF and two 20 kOhm branches a side, each limiter's I-V in its own setting and its
current under a sine at that setting's frequency and swing), fits the parameters, runs the compiled
model and the transistor macro with TEST rising at 2 us and QT at 48 us, as the qratio bench does,
and runs both in filter mode. Setting 1 is counted from 22 to 48 us and setting 2 from 58 to 96 us,
which holds 19 periods at the slowest setting 2 seen (0.504 MHz at slow_hot) where 11 rising edges
are needed. The bench's stages have a file each: model/blocks.py writes the block decks,
model/fits.py fits them, model/compare.py runs and counts the model against the transistors, and
model/ekv.py holds the limiters' EKV equations, which the study's twin imports as well. The bench
prints the error of each setting's frequency, of the count ratio and of the -3 dB corner with every
fitted parameter. The figures below come from its runs at afa8fb8 outside CI, one corner at a time
(`signoff sim signoff/biquad.toml model --corner CORNER --samples 0 -j 1`), not from CI's run; the
study's runs of the same bench at 6acb569 read the same to the last digit:

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| setting 1's frequency, model against transistors (%) | 0.096 | -0.038 | 0.132 | model_fosc, -3 to +3 |
| setting 2's frequency (%) | -0.266 | -0.423 | -0.140 | model_fosc2, -3 to +3 |
| count ratio (%) | 0.363 | 0.386 | 0.273 | model_ratio, -0.5 to +0.5 |
| -3 dB corner in filter mode (%) | -0.374 | -0.447 | -0.353 | model_f3db, -1 to +1 |
| on-resistance of the damping switch (Ohm) | 12.1 | 53.4 | 8.3 | model_damping_switch, at most 70 |

In the same runs at the five crossings the count ratio's error read 0.274 to 0.419 %, setting 2's
-0.500 to -0.151 % and the corner's -0.508 to -0.337 %, and with the passives high and low at tt and
1.8 V (at -40, 27 and 125 C) 0.277 to 0.439 %, -0.375 to -0.161 % and -0.403 to -0.349 %
(study/inputs/runs.md). The limiters' lag came from a miss of the first model of setting 2, which
read the ratio 0.63 to 0.80 % high (design notes).

The fitted on-resistance of the damping switch has its own row (at most 70 Ohm, 0.5 % of RQ), and
the planted fault damping_switch_standard_vt (standard-Vt devices in that switch) fails it at
ss_cold.

## Test counter

rtl/obt_counter.sv runs both test settings and drives the macro's QT pin itself, so a tester holds
TEST high, raises start and waits for done. OSC and start each pass two synchronising flip-flops,
and a rising edge of start begins a new test from any state. The counter then:

1. ignores OSC for 2500 CLK cycles while setting 1 grows and settles,
2. arms on the next OSC rising edge and counts CLK cycles up to the 64th rising edge after it
   (count1),
3. raises qt two to three cycles after that edge and ignores OSC for another 2500 cycles while
   setting 2 settles,
4. counts setting 2 the same way (count2),
5. lowers qt and raises done with the verdicts, which hold until the next start or reset.

count1 passes when count_lo <= count1 <= count_hi, and the Q screen passes when
count1 x ratio_lo <= count2 x 4096 <= count1 x ratio_hi, all inclusive, with the ratio limits in
units of 2^-12 (1.42 is 5816). The products need no multiplier. While setting 1 counts, each CLK
cycle adds ratio_lo and ratio_hi to two 32-bit sums, which equal count1 x ratio_lo and
count1 x ratio_hi when setting 1 ends. pass needs both screens, and fail is its complement.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 50 MHz, the macro's CLK |
| rst_n | in | 1 | asynchronous reset, active low, clears every output |
| start | in | 1 | a rising edge starts a test |
| osc | in | 1 | the macro's OSC |
| count_lo, count_hi | in | 16 | count limits for count1, held during a test |
| ratio_lo, ratio_hi | in | 16 | ratio limits in units of 2^-12, held during a test |
| qt | out | 1 | the macro's QT, high from the end of count1 until done |
| busy | out | 1 | test in progress |
| done | out | 1 | verdicts valid |
| pass, fail | out | 1 | overall verdict |
| count_pass | out | 1 | count1 within count_lo to count_hi |
| ratio_pass | out | 1 | count2 against count1 within the ratio limits |
| count1, count2 | out | 16 | CLK cycles over 64 OSC periods in each setting |

A missing OSC rising edge for 1000 CLK cycles, while the counter arms or counts, ends the test with
fail. In setting 1 it also leaves count_pass and ratio_pass low and skips setting 2, and in setting
2 it leaves ratio_pass low. A count that would pass 65535 ends the test the same way, although the
time-out bounds a count to 64,000 cycles. A stuck or dead OSC therefore ends a test about 70 us
after start or after qt rises, a chattering OSC ends it early with a low count, and a start edge
while counting lowers qt and begins the test again.

A good part at the typical 0.97 MHz takes about 50 + 67 + 50 + 97 = 264 us from start to done.
The slowest part that the limits can pass (count1 4038 and a ratio of 1.66) takes about 320 us,
and a part with a ratio near 2.0 reads count2 near 8300, well inside the counters.

### Logic bench

The logic bench (benches/logic.py, cases in tests/cases/logic_cases.txt) runs the reset test in
Icarus, 16 cases of the compiled model with the counter in d_cosim, and 8 exact counts in Icarus.
The model cases are a good part, parts below and above the count limits, OSC stuck high and low,
chatter after start, a start while the oscillation grows, an oscillation that dies in setting 1,
Q 10 % high and low from RQ (x 1.1 and x 0.9) and from C1 (x 1.21 and x 0.81), Q 12 % low from C1
(x 0.77), a setting 2 that
never starts (RX2 open), the macro's QT pulled low while count2 runs, and a second start while
count2 runs. Each case checks both counts against the model's own OSC edges, qt's and done's
timing, and each screen's verdict. The exact counts put count1 on count_lo and on count_hi and one
count outside each, and count2 on the last count that passes ratio_lo and ratio_hi and one count
outside each. The bench reads study/limits.txt and fails while a limit is
missing there, and `-D counter_limits=FILE` points it at another file. The model cases run on a
digital CLK and see the count bits only once done is high, so the bench takes about a minute on
two workers.

| Run | Limits | bench_failures | reset_unknowns |
|---|---|---|---|
| `signoff sim signoff/biquad.toml logic -D counter_limits=tests/cases/counter_limits.txt --out build/signoff/counter.logic` | 2593..4067, 5816..6062 | 0 | 0 |
| CI's run at 56a8b78 | study/limits.txt: 2583..4038, 5617..6811 | 0, with 2 checks of one listed miss | 0 |

With the study's limits the case C1 x 0.81 passes where the case file expects fail: the model puts
its Q 9.8 % low, inside the Q window, so the study's ratio limits pass it (ratio 1.642 against
ratio_hi's 1.6628). The case stays in the file as a listed miss, printed with its two checks as
listed_misses and kept out of bench_failures, and the case C1 x 0.77 (Q -12 %, ratio 1.709) fails
as expected.

In the first run the model read count1 3296 and count2 4783 for the good part (ratio 1.451). The
Q cases read ratios of 1.258 and 2.031 from RQ and 1.353 and 1.628 from C1, each failing the ratio
screen alone. The planted fault arming_edge_period (the arming edge counted as the first period)
fails every counted case of the bench, run by hand on a patched copy with the same limits.

### Flow

flow/run.sh runs the stock OpenROAD flow on sky130hd at 50 MHz and times the routed counter at
three Liberty corners, ss at 100 C and -40 C at 1.60 V and ff at -40 C at 1.95 V, with a 5 % derate
and a 0.1 ns hold margin (`signoff sim signoff/biquad.toml flow --out build/signoff/counter.flow`).

| Figure | slow (ss, 100 C) | slow_cold (ss, -40 C) | fast (ff, -40 C) |
|---|---|---|---|
| setup slack (ns) | 5.490 | 3.905 | 13.919 |
| hold slack (ns) | 0.590 | 0.609 | 0.111 |

The router reports no DRC or antenna violation. The counter is 25,842 um2 of die with 10,809 um2
of cells, against 8,326 and 3,631 for the counter of setting 1 alone. The two 32-bit sums and
their comparators take most of the growth.

### Counter against the transistors

The counter reading the macro's OSC from start to done, with qt driving QT, runs outside CI:
`make counter_q_runs` at tt, or `make -j3 counter_runs` at tt, ss_cold and ff_hot, each with the
rows counter_count, counter_count2 and counter_pass of sweeps/counter.toml. One run simulates 230
to 300 us of the macro (ff_hot to ss_cold). A 3 us run of its deck at tt, made by hand with the
stop moved, took 28 s of CPU per simulated us after the operating point and read OSC and the
counter's outputs, so a whole run takes two to three hours of one core. One run at tt, with the
limits of tests/cases/counter_limits.txt (`make counter_q_runs
COUNTER_LIMITS=tests/cases/counter_limits.txt`, on the network of 56a8b78, about 2 h 45 min while
the machine was shared), read:

| Figure | Row | tt |
|---|---|---|
| count1, and its distance from the CLK cycles over the same 64 output periods | counter_count, at most 1 | 3269, 0.15 |
| count2, the same in setting 2 with qt driving QT | counter_count2, at most 1 | 4748, 0.27 |
| count ratio | | 1.4524 |
| verdict, both screens | counter_pass | pass |
| qt rises, done rises, after start (us) | | 118.3, 263.6 |

Both counts also pass the study's limits. ss_cold and ff_hot were not run with the two-setting
counter, so the run stays in signoff/pending. In the runs of setting 1 alone at 9c725b7, against the
limits of that time (2533 to 4291), the counter read 3293, 4085 and 2639 at tt, ss_cold and
ff_hot, within 0.31, 0.39 and 0.52 of the CLK cycles over the same 64 output periods, and raised
pass at each corner.

## Count limits

The study (`make study`, study/) draws 100,000 parts of the model with the kit's global spread of
resistors, capacitors and transistors and the mismatch of the osc bench's 16-sample run, and further
parts in the tails near both ends of the -3 dB window and beyond both ends of the Q window. A part
is good when its -3 dB corner lies within 0.75 to 1.30 MHz and its Q within 0.707 +- 10 % at -40, 27
and 125 C, each at 1.62, 1.8 and 1.98 V. The tester counts both settings at 27 +- 3 C and 1.8 V +- 1 %,
and each limit moves inwards by its largest shift over that condition as well as by a guard band of
3 sigma of the ratio behind it. study/limits.txt holds the limits, study/report.md the figures
and every misclassified part.

| Limit | Value |
|---|---|
| count_lo | 2583 |
| count_hi | 4038 |
| ratio_lo, in units of 2^-12 | 5617 (1.3713) |
| ratio_hi, in units of 2^-12 | 6811 (1.6628) |

| Guard band | Escape per passed part, 95 % bound | Escape per bad part, 95 % bound | Yield loss |
|---|---|---|---|
| 0 sigma | 5.1 ppm, at most 11.8 ppm | 2.7 %, at most 6.4 % | 24 ppm, at most 31 ppm |
| 1 sigma | 0.6 ppm, at most 5.9 ppm | 0.3 %, at most 3.2 % | 58 ppm, at most 67 ppm |
| 2 sigma | 0.1 ppm, at most 5.0 ppm | 0.04 %, at most 2.7 % | 97 ppm, at most 108 ppm |
| 3 sigma (the limits above) | 0, at most 4.9 ppm | 0, at most 2.6 % | 145 ppm, at most 158 ppm |

The figures are for both screens. The project's goal of an escape bound below 10 ppm at a yield
loss below 100 ppm is met with a 1-sigma guard band and not with the 3-sigma band of the limits.
Q moves with the mismatch alone, so no drawn part leaves the Q window except those drawn beyond it
on purpose, and none of those passes. The ratio limits therefore act as a defect screen: RQ trips
them at Q errors of -5.4 and +3.3 %, and R2, R3, C1 and C2 at about -10 and +6.5 % (model). The
study's equations follow the compiled model within 0.06 % in every run of the inputs. Rebuilt at
the five crossings, the corner is within 0.11 % of the transistors', while the count ratio is off
by -0.54 to +0.86 %, most at hot and low supply, where setting 2 does not follow the study's
product of process and condition. The tester reads the ratio at 27 C, where the map holds.

The study's inputs are the fitted parameters of the model bench's runs in sweeps/study.toml and at the
crossings, the resistor unit's run and the osc bench's mismatch run (`make study_inputs`), copied
into study/inputs/, each file with its own command in its first line.

## Fault campaign

`make faults` injects 80 faults into copies of the model fitted at tt (every string, capacitor,
switch and limiter open and short, each element with a value at +-10 and +-20 %, each OTA with 20 dB
less gain or half its GBW), runs both test settings and filter mode, and judges each against the
study's count and ratio limits (study/limits.txt). The report is study/faults.md with
study/faults.png, both written by study/fault_report.py.

| Faults that break the -3 dB or Q window | Number | Setting 1 alone | Both settings |
|---|---|---|---|
| in filter elements | 22 | 10 (45 %) | 20 (91 %) |
| in test-only elements | 5 | 2 | 3 (one missed, one outside the model) |

The misses that break a window are R1's input switch stuck open, R1 shorted on one side and RY's
switch stuck closed (design notes, signoff/pending). Of the 34 faults in test-only elements, 8 fail
a filter that keeps both windows. Three faults rerun on the transistors (`make fault_transistors`)
give the same verdicts as the model.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | differential input, common mode VDD/2 +- 0.1 V from the driving stage; disconnected in test mode |
| OUTP, OUTN | analog out | low-pass output, common mode VDD/2, 2 pF each side |
| PD | digital in | power-down, active high |
| TEST | digital in | oscillation test mode, active high |
| QT | digital in | second test setting (Q screen), active high; acts only with TEST high and PD low |
| CLK | digital in | 50 MHz comparator clock |
| OSC | digital out | squared oscillation, retimed on the CLK falling edge (10.5 ns after the deciding rising edge at tt, comparator bench), low outside test mode |

## Modes

| PD | TEST | QT | Mode | Damping at VG1 | At VG2 | Limiter | Comparator |
|---|---|---|---|---|---|---|---|
| 0 | 0 | x | filter | R1, RQ same side | | off | cleared, OSC low |
| 0 | 1 | 0 | test, setting 1 | RX = 10 RQ, crossed; R1 open | | first, OUT1 to VG1 | clocked by CLK |
| 0 | 1 | 1 | test, setting 2 | RQ, and RY = 2 RQ crossed; R1 open | RX2 = R, crossed | second, OUT2 through RL to VG2 | clocked by CLK |
| 1 | 0 | x | power-down | R1, RQ same side | | off | cleared, OSC low |
| 1 | 1 | x | power-down | R1, RX = 10 RQ crossed | | off | cleared, OSC low |

R1 opens in both test settings through its switches at VG1, which follow EN (TEST and not PD), so
neither count depends on the driving stage's DC level, offset or signal. The damping branches and
R1 follow TEST alone in power-down, so the network keeps a DC path to the input and rests at the
input common mode. QT acts only with TEST high and PD low. The comparator's clock
is gated by a latch, so TEST and PD never cut a clock pulse short. The comparator's decision is
retimed by a flip-flop on the falling edge, so a decision that resolves late within the high phase
never reaches OSC as a runt.

## Cells

| Cell | Source | Ports |
|---|---|---|
| jb_ota | xschem/jb_ota.sch, layout/jb_ota.tcl | VDD VSS INP INN OUTP OUTN VCM IB PD PD_B SENSE SENSE_IN |
| jb_bias | xschem/jb_bias.sch | VDD VSS PD PD_B IB1 IB2 VCM IREF IREF2 |
| jb_testsw | xschem/jb_testsw.sch | VDD VSS CROSS CROSS_B VG1P VG1N VG2P VG2N, the branch ends RQ, RX, R1, R2, R3 (P and N), SET2 SET2_B, the ends RY and RX2 (P and N) |
| jb_limiter | xschem/jb_limiter.sch | VDD VSS OUTP OUTN VGP VGN EN EN_B IREF |
| jb_comparator | xschem/jb_comparator.sch | VDD VSS INP INN CLK EN OUT |
| jb_control | xschem/jb_control.sch | VDD VSS PD TEST CLK PD_I PD_B TEST_I TEST_B EN EN_B CLK_CMP QT SET2 SET2_B CROSS CROSS_B EN1 EN1_B |
| jb_network | spice/jb_network.spice | resistors, capacitors, switches, both limiters and wire loads |
| jb_biquad | spice/jb_biquad.spice | VDD VSS INP INN OUTP OUTN PD TEST QT CLK OSC |

SENSE is the OTA's output common mode from the averaging resistors and SENSE_IN is the CMFB
amplifier's input. The top level ties them together, and the stab bench opens the loop there. Every
resistor of the network, the limiters and the bias is res_high_po at a width the kit characterises:
the network's unit is 2 kOhm (W = 2.85 um, L = 16.32 um), and RX and the limiters' dividers use
20 kOhm segments of W = 1.41 um.

## Commands

| Command | What it does |
|---|---|
| `make layout` | draws jb_ota with Magic into build/layout/jb_ota.gds |
| `make extracted` | extracts the drawn OTA, takes the MIM overlap off and merges its fingers for the benches |
| `make plot` | writes doc/jb_ota_layout.png from the layout (committed, made by layout/plot.py) |
| `make typical` | builds everything, runs every bench at tt and prints the result table |
| `make test` | as CI: pytest of the scripts, then `signoff run` on signoff/ota.toml and signoff/biquad.toml |
| `make -k -j6 crossings` | the shortest benches at the five crossings, outside CI |
| `make model` | compiles the Verilog-A model into build/model/jb_biquad.osdi |
| `make logic` | compiles the counter and its benches for Icarus |
| `make -j2 study_inputs` | runs the model bench over sweeps/study.toml and the crossings, the resistor unit and then the osc bench's mismatch run, and copies their figures into study/inputs |
| `make faults` | the fault campaign on the model, outside CI: writes study/faults.md and study/faults.png |
| `make fault_transistors` | three of the campaign's faults on the transistors at tt, for the campaign's report |
| `make study` | runs the count-limit study and writes study/report.md, limits.txt and count_histogram.png |
| `make study_mutations` | runs the study's tests against mutations of its code and writes study/mutations.md |
| `make curves` | runs the ac bench at three corners and the osc and qscreen benches at tt, and writes the datasheet's plots |
| `make -j3 counter_runs` | the counter against the transistors through both settings at tt, ss_cold and ff_hot, outside CI |
| `make counter_q_runs` | the same at tt alone |

CI runs `.ci/run`, which installs the Python packages and runs `make test`.

## Tools

- ngspice 45, xschem, Magic, Netgen, KLayout and the SKY130 kit under PDK_ROOT (sky130A)
- OpenVAF, Icarus Verilog (with ngspice's d_cosim), Yosys, OpenROAD and OpenROAD-flow-scripts
  under FLOW_HOME
- Python 3 with numpy, scipy, pytest and matplotlib
- signoff, the project's sign-off command. A run is signed off only when its last line is
  SIGNOFF PASS. While signoff/pending lists open items the best verdict is SIGNOFF OPEN.

## Documents

- doc/design_review.rst, the reviews of the plan and of the second damping setting, with the run
  that covers each case
- doc/datasheet.md, the datasheet: pins, modes, test timing and limits, results, curves and area
- doc/design_notes.md, the failures met on the way, with cause and fix
