Design review
=============

The plan was reviewed before circuit work by reading and hand calculation, and a second reading
added three cases. The first circuit was then reviewed from its netlists and waveforms and from
runs at seeds and points that CI does not use, and the change of the limiter was reviewed as a plan
before it was built. Each row below gives the failing case, its severity, the fix or the reason for
none, and the run that covers it. "CI run" means ``signoff run signoff/biquad.toml``; single runs
were made with ``signoff sim`` on the same configuration, and the crossings with ``make crossings``
on ``sweeps/crossings.toml``. Figures in the first two tables are from the first milestone's
schematic runs unless a row says otherwise; later figures have jb_ota extracted from its layout and
the other leaves as schematics.

Cases from the first review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A limiter across OTA1's outputs only loads a low-impedance node, so the oscillation grows
       until the OTAs clip and clipping sets the frequency.
     - high
     - The limiter takes current from each OTA1 output into its own virtual ground, in parallel
       with C1. Since the second milestone it is a common-gate PMOS and NMOS per side with
       thresholds from replicas (case R13).
     - osc bench at every corner, which prints osc_vppd and the OTA outputs' margin to the rails
       (osc_rail_margin_v). With the second limiter the amplitude is 0.72, 0.68 and 0.73 Vppd at
       tt, ss_cold and ff_hot with 0.71, 0.63 and 0.80 V of rail margin (CI run, extracted OTA),
       so the amplitude is set by the limiter and not by the OTAs' swing.
   * - R2
     - The finite-GBW model was wrong and RQ was over-corrected, moving the -3 dB corner and the
       test's error.
     - high
     - RQ = 0.70 R, in seven of the same 2 kOhm units as R's ten, set from the tt runs of the ac
       and osc benches.
     - ac and osc at every corner in the CI run: f3db 0.989, 0.799 and 1.231 MHz at tt, ss_cold
       and ff_hot, osc_error -3.0, -3.5 and -2.5%. The model bench that reports the fitted GBW per
       corner is not built yet and is listed as pending.
   * - R3
     - The -3 dB corner was centred on passive values only, leaving 2.8% margin at ss_cold.
     - high
     - R = 20 kOhm and C = 8.0 pF centred on transistor-level values.
     - ac at every corner in the CI run (0.799 MHz at ss_cold, 1.231 MHz at ff_hot), and ac at the
       crossings (below).
   * - R4
     - The TGs at mid-rail are nearly off at ss_cold, and the input common mode shifts the
       virtual grounds.
     - high
     - lvt switches sized at ss_cold, now 260/100 um for the damping switch, with replicas at 0.70
       of that in R1, R2 and R3.
     - The ac bench runs the input common mode at VDD/2 and 0.1 V above and below at every corner
       and prints the damping switch's Ron as a share of RQ. At ss_cold, 0.1 V high, the share is
       0.46% and f3db 0.799 MHz, against 0.28% and 0.799 MHz at VDD/2. Before the switches were
       widened the same run read 1.30%.
   * - R5
     - OSC held its last state outside test mode, and a gated clock could be cut short.
     - medium
     - The comparator's SR latch is cleared by EN, so OSC is low outside test mode, and the clock
       gate is a latch.
     - osc bench: osc_idle row, OSC below 0.2 V with CLK running before TEST rises, at every
       corner (under 1 uV in the CI run). The counter's runs with OSC stuck high and stuck low
       come with the counter, which is pending.
   * - R6
     - Power-down left OTA1's outputs and OTA2's inputs floating.
     - medium
     - RQ and RX follow TEST alone. PD gates only the limiter, the comparator and the currents.
     - power bench, PD held 20 us with CLK running before release, at every corner: wake 0.24,
       0.46 and 0.24 us at tt, ss_cold and ff_hot.
   * - R7
     - The oscillation bench's CPU time was underestimated.
     - medium
     - A 10 mV differential input step at TEST kicks the oscillation, and CLK runs only for the
       last periods. Faults aim at the ac bench.
     - One osc run took about 2.5 min at tt on an idle machine with schematic leaves. With the
       extracted OTA a transient bench ran eight times slower until the extraction's fingers were
       merged (design notes). The CI run's wall time is in the README.
   * - R8
     - Resistor mismatch was understated for 1 um wide resistors.
     - medium
     - Every filter resistor is res_high_po 2 um wide.
     - osc_error_mismatch, 16 fixed-seed samples at tt in the CI run: -3.41 to -2.62%.
   * - R9
     - The passive spread is wider than the -3 dB window at two crossings.
     - known limit
     - None within the specification, which provides no trim. f0 is centred so that both ends
       miss by a similar amount.
     - ac at the crossings: 0.736 MHz slow and hot, 1.337 MHz fast and cold, 1.349 MHz at ss with
       passives low, 0.729 MHz at ff with passives high, all missed and listed in
       signoff/pending. Fast and hot at 1.62 V gives 1.231 MHz.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Both OTAs can come up from a supply ramp with their outputs at VSS and the input pairs off,
       and no row looked at the output common mode after start-up.
     - high
     - Seen at the crossing ff, 1.62 V, 125 C, where the outputs settled at 20 to 30 mV. A latch
       release in jb_ota pulls both first-stage outputs low while the output common mode is
       below about one NMOS threshold.
     - Own row startup_common_mode: both OTAs' output common modes within 20 mV of VDD/2 at the
       end of the startup bench. CI run: 9.5, 11.9 and 9.6 mV at tt, ss_cold and ff_hot, and
       19.1 mV at that crossing after the fix.
   * - C2
     - A macro that never wakes from power-down passed the wake and active-current rows, because
       the outputs already rest at their final value.
     - high
     - The power bench drives two macros, one with the input common mode 0.1 V above VDD/2 and
       one 0.1 V below, so the outputs must move after release.
     - Own rows wake_common_mode (output common mode ends within 20 mV of VDD/2) and wake_current
       (at least 0.5 mA after release), both at every corner in the CI run.
   * - C3
     - The counter can arm on comparator chatter while the oscillation is still small.
     - medium
     - The counter will ignore OSC for 2500 CLK cycles after start before it arms, and TEST must
       be high and PD low by start.
     - Not built yet. The rule and a bench case with early chatter are in the counter's entry in
       signoff/pending.

Cases from the review of the first circuit
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - At tt, in one of 16 mismatch samples at another seed, OSC dipped for about 1 ns one CLK
       cycle before a true falling transition, so the count gained a period (1.022 MHz at OSC
       against 0.959 MHz at the output).
     - high
     - A master-slave flip-flop, cleared by EN, retimes the SR latch's output on the CLK falling
       edge. The comparator bench showed that the old runt is most likely a time-step artifact of
       ngspice (design notes); the retiming holds either way.
     - Own rows osc_runts at every corner and osc_runts_mismatch over 16 samples: the comparator
       bench ramps the input through the offset at 1 uV a sample, up and down, and counts OSC
       pulses shorter than a CLK period and excursions that miss a rail band (case R19). The
       planted fault output_from_setb fails osc_runts at every corner.
   * - R11
     - A 0.5 mV kickback bump at +50 mV on a falling slope was counted as a rising crossing, and
       osc_error read +3.7% where the waveform gives -3.2%.
     - high
     - The osc bench writes its waveform and benches/oscillation.py counts rising edges with
       hysteresis (armed below -25 mV, timed at the last upward pass through zero), with tests for
       a bump at the level and at zero.
     - Own rows osc_edge_error at every corner and osc_edge_error_mismatch over 16 samples: OSC
       rising edges against output periods over the same 16 periods. 0 at every corner and in
       every sample. With the smaller oscillation of the new limiter the old count read +4.7% at
       ss_cold, where the hysteresis count reads -1.96%.
   * - R12
     - ac, stab and thd reached their operating point only through ngspice's transient fallback
       at some corners, and the result depended on the path.
     - medium
     - The transient fallback runs 10 us from a supply step and returns an unsettled state
       (supply current 0.94 to 1.08 mA against 1.020 mA at ss_cold). Source stepping stalled at a
       fold where the beta multiplier snapped on from a half-on state held by a weak start-up
       injector, and gmin stepping at a fold of the OTA's latch release. The injector is now 16
       times stronger. The limiter's internal node, which floated with EN low, is gone with the new
       limiter.
     - Own rows op_common_mode and op_supply for ac, stab, noise and thd at every corner. In the
       ``signoff sim`` runs and in the CI run at tt, ss_cold and ff_hot every one of these benches
       converged by gmin or source stepping and none by the transient fallback. Stack nodes of the digital cells
       that only leakage sets remain; they do not move the analog operating point.
   * - R13
     - The limiter's NMOS DTMOS tie their bodies to OUT1 and to the limiter node, which in SKY130
       needs a deep n-well that the schematic did not show, so it could not be drawn as simulated.
     - medium
     - A common-gate PMOS and NMOS lvt per side with replica thresholds (design notes, attempt 3),
       PMOS wells at VDD, NMOS bodies at VSS. Reviewed as a plan before it was built (next table).
     - Limiter bench with own rows limiter_knee_high, limiter_knee_low, limiter_rest, limiter_off
       and limiter_headroom at every corner, and osc_amplitude, now met at every corner (0.68 to
       0.73 Vppd).
   * - M5
     - The startup row read 0 us at every corner, because the bias started during the 20 us
       supply ramp.
     - low
     - The startup bench powers a second macro with a 1 us ramp.
     - startup row at every corner: 0.10, 0.29 and 0.06 us after the 1 us ramp (CI run).
   * - M7
     - The THD figure was reported without saying that the kit's resistor has no voltage
       coefficient and the MIM model is linear.
     - low
     - The README says so beside the figures.
     - Runs of the thd bench's deck at tt outside CI at 0.5, 1 and 2 Vppd: HD3 -136.7, -124.2 and
       -111.0 dBc, rising 12.5 and 13.2 dB for each 6 dB of output, so the figure is circuit
       distortion and not a simulator floor.

Review of the limiter change
----------------------------

The plan of the new limiter was given to a reviewer with the specification alone. The reviewer
worked from single devices and replica pairs of the kit's models in ngspice and by hand, and did
not simulate the macro.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - PMOS lvt DTMOS in their own wells (attempt 2) have no workable size: a 40 um pair has
       126 uS at rest at ff_hot against 8.5 uS of negative damping, so the oscillator never starts,
       and the sizes that start give no limit below 2.4 Vppd at ss_cold.
     - high
     - Attempt 2 was not built; attempt 3 was.
     - Recorded in the design notes with the reviewer's figures.
   * - L2
     - With the replica PMOS's well on its source tap, pulling GP to VDD in power-down forward
       biases its drain junction (3.7 uA at ff_hot, a vertical PNP into the substrate in silicon),
       and an unswitched divider draws 9.6 uA, so ipd reaches 15.6 uA.
     - high
     - PMOS wells at VDD, and the divider cut by a standard-Vt switch between VDD/2 and VL, so no
       replica or cascode sees a voltage in power-down.
     - ipd at every corner (2.28 uA at ff_hot, CI run); limiter bench: 4.7 nA for the whole
       limiter in power-down at ff_hot.
   * - L3
     - The conductance at rest was not budgeted, and a PMOS body on OUT1 softens the knee: 4.4 to
       6.5 uS at rest at the ff, 1.62 V, 125 C crossing, with the growth time up to 8 us.
     - medium
     - Body at VDD, weak inversion (W/L = 40 at 1 uA), a budget of 2 uS at rest.
     - Own row limiter_rest at every corner (at most 1.97 uS, ff_hot). At two crossings it is
       above the budget (below), and the oscillation still settles by 14 us after TEST rises.
   * - L4
     - The osc bench runs only at input common mode VDD/2, and the new thresholds do not follow
       the virtual grounds.
     - low
     - None needed after the runs: the amplitude and the error barely move.
     - Runs of a copy of the osc bench outside CI with the input common mode 0.1 V above and below
       (schematic OTA): 0.727 to 0.734 Vppd and -1.47 to -1.42% at ff_hot, 0.672 to 0.675 Vppd and
       -1.97 to -1.84% at ss_cold. limiter_rest holds the virtual ground 50 mV off in CI.
   * - L5
     - Setting the width ratio by width puts replica and limiter in different model bins, a 12 to
       34 mV threshold difference.
     - low
     - Replica and limiter are built from the same 2 um fingers.
     - Own rows limiter_knee_high and limiter_knee_low, 0.94 to 1.05 at the corners.

Crossings outside CI
--------------------

The shortest benches of every block were run at the five crossings that the specification's
ranges allow, with ``make -k -j6 crossings`` (``sweeps/crossings.toml``, jb_ota extracted, the other
leaves schematic). Every small-signal run converged by gmin or source stepping, none by the
transient fallback. Figures are the worst over the runs of each bench; misses are in bold and are
listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 14

   * - Row
     - ss, 1.62 V, 125 C, passives high
     - ff, 1.62 V, 125 C, passives low
     - ff, 1.98 V, -40 C, passives low
     - ss, 1.62 V, -40 C, passives low
     - ff, 1.98 V, 125 C, passives high
   * - f3db (MHz)
     - **0.737**
     - 1.232
     - **1.338**
     - **1.350**
     - **0.729**
   * - function, at OSC (MHz)
     - **0.725**
     - 1.212
     - **1.311**
     - **1.322**
     - **0.718**
   * - osc_error (%)
     - -1.55
     - -1.75
     - -1.89
     - -1.94
     - -1.50
   * - osc_amplitude (Vppd)
     - 0.572
     - 0.537
     - 0.820
     - 0.666
     - 0.745
   * - osc_edge_error, osc_runts
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - ota_pm, cmfb_pm (deg)
     - 81.7, 61.9
     - 73.6, 58.4
     - 79.5, 59.8
     - 74.0, 54.3
     - 83.5, 66.0
   * - ipd (uA), wake (us)
     - 0.61, 0.53
     - 1.36, 0.38
     - 0.67, 0.20
     - 0.54, 0.36
     - 2.28, 0.39
   * - startup after 1 us ramp (us)
     - 0.12
     - 0.07
     - 0.08
     - 0.26
     - 0.09
   * - op_common_mode_ac, startup_common_mode, wake_common_mode (mV)
     - 10.8, 10.0, 10.1
     - **20.1**, 19.0, 19.0
     - 10.4, 10.1, 10.1
     - 15.0, 14.3, 14.3
     - 8.5, 8.1, 8.1
   * - limiter_rest (uS)
     - **2.39**
     - **3.69**
     - 0.36
     - 0.67
     - 1.36
   * - limiter_knee_high, _low; limiter_headroom (V)
     - 1.03, 1.05; 0.33
     - 1.06, 1.07; 0.36
     - 1.00, 1.01; 0.40
     - 0.95, 0.99; 0.15
     - 1.06, 1.04; 0.54
   * - model_fosc (%), model bench
     - -0.064
     - -0.127
     - -0.274
     - -0.454
     - -0.054
   * - q_ratio; q_settle (us); q_rail_margin (V), qratio bench
     - 1.4366; 3.81; 0.54
     - 1.4326; 2.22; 0.54
     - 1.4523; 2.76; 0.67
     - 1.4456; 2.66; 0.53
     - 1.4435; 2.95; 0.68
   * - model_ratio; model_fosc2; model_f3db (%), model bench with the QT pin
     - 0.281; -0.204; -0.323
     - 0.260; -0.183; -0.330
     - 0.417; -0.339; -0.321
     - 0.425; -0.496; -0.468
     - 0.270; -0.155; -0.298
   * - ipd_test_held (uA), power_hold bench; comparator_noise_floor (uV)
     - 0.63; 130.9
     - 1.76; 132.8
     - 0.68; 75.0
     - 0.54; 79.0
     - 3.02; 121.1

- The qratio and model benches of the second damping setting were run at the crossings after it
  was built (``make -k -j4`` of their crossings targets), and the model's rows of setting 2 read
  within their bounds at every crossing. The power_hold and comparator_noise benches followed
  (``make -k -j6`` of theirs), both met everywhere; the comparator's noise floor is least at ff,
  1.98 V, -40 C with the passives low, 75.0 uV, whose tenth still exceeds osc_band's 7 uV bound. The first qratio run at ss, 1.62 V, 125 C gave no figure:
  setting 1 settled 18.3 us after TEST there, which left 15 of its 16 periods before QT at 42 us.
  QT now rises at 48 us and the run stops at 90 us; the figures above, at that crossing, come from
  the bench so changed (``signoff sim sweeps/crossings.toml qratio --corner slow_hot``), and at
  tt it reads 1.4459 both ways. The other four crossings' qratio figures come from the bench with
  QT at 42 us.
- The model bench row was run at the crossings separately (``signoff sim sweeps/crossings.toml model
  --corner X --samples 0``, after the change of its OTA fit, see the design notes). Its first run
  stopped at ff, 1.98 V, 125 C with the passives high, where the two-pole OTA fit missed the sweep.
- The -3 dB corner leaves the window at four crossings, as case R9 expected, and the frequency
  counted at OSC follows it. The test itself stays accurate there (osc_error within -1.5 to -1.9%).
- At ff, 1.62 V, 125 C the OTAs' output common mode is 20.1 mV from VDD/2 in the ac bench with the
  input common mode 0.1 V off, against the project's own 20 mV row. It is the CMFB's systematic
  offset, which is largest at that crossing (19.0 mV after start-up and wake-up there).
- The limiter's conductance at rest exceeds its 2 uS budget at the two hot crossings at 1.62 V,
  because IREF grows to about 1.6 uA hot. The oscillation still starts there and has settled by
  14 us after TEST rises (amplitude ratio 1.0001 between the first and last periods of the window,
  a run of a copy of the osc bench outside CI with the schematic OTA).
- iactive is held at tt alone by the specification, so its figures at the crossings (up to 2.19 mA
  at ff, 1.62 V, 125 C) are printed and judged by no row.

Mismatch at two more seeds
--------------------------

The mismatch benches were run once more at seeds 7 and 11, 16 samples each at tt, outside CI
(``signoff sim signoff/biquad.toml osc comparator --corner tt --samples 16 --seed N``, jb_ota
extracted). Each first run found one failing sample, and both came from the simulator (design
notes): at seed 7 the comparator bench decided back and forth about 10 uV from the offset at the
default reltol, and at seed 11 the trapezoidal rule turned one decision 5 mV past the threshold in
the oscillation bench. The comparator bench now runs at reltol 1e-5 and the oscillation bench with
Gear integration, and the reruns read:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Row
     - seed 7
     - seed 11
   * - osc_error_mismatch
     - -2.12 to -1.59%
     - -2.08 to -1.56%
   * - osc_edge_error_mismatch
     - 0 in every sample
     - 0 in every sample
   * - osc_runts_mismatch
     - 0 in every sample
     - 0 in every sample
   * - osc_amplitude over the samples
     - 0.686 to 0.761 Vppd
     - 0.677 to 0.748 Vppd

With the model, the counter and the study in place, the same two benches were run again at seeds
23 and 31, 16 samples each at tt, outside CI, with the same command and netlists. Every sample
passed:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Row
     - seed 23
     - seed 31
   * - osc_error_mismatch
     - -2.10 to -1.55%
     - -2.05 to -1.51%
   * - osc_edge_error_mismatch
     - 0 in every sample
     - 0 in every sample
   * - osc_runts_mismatch
     - 0 in every sample
     - 0 in every sample
   * - osc_amplitude over the samples
     - 0.684 to 0.768 Vppd
     - 0.687 to 0.743 Vppd

The spread of osc_error over these four seeds (0.5 to 0.6 points within a seed) is narrower than
at the default seed of CI's run (-2.38 to -1.42%), whose spread feeds the count-limit study, so the
study's mismatch is on the wide side of what was seen.

With the second damping setting built, its mismatch bench (qratio, setting 1 from TEST and then
setting 2 from QT in one run, CLK held low) was run at seeds 57 and 89, 16 samples each at tt,
outside CI (``signoff sim signoff/biquad.toml qratio --corner tt --samples 16 --seed N -j 3``,
jb_ota extracted, the other leaves as schematics), with QT at 42 us before the bench moved it to
48 us (crossings above). Every sample passed:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Row or figure
     - seed 57
     - seed 89
   * - q_ratio_mismatch, sigma/mean (at most 1.08 %)
     - 0.170 %
     - 0.151 %
   * - q_ratio_samples (1.42 to 1.48)
     - 1.4409 to 1.4490
     - 1.4416 to 1.4492
   * - setting 2 over the samples
     - 0.6720 to 0.6766 MHz, 1.058 to 1.108 Vppd
     - 0.6698 to 0.6752 MHz, 1.056 to 1.136 Vppd
   * - q_settle over the samples
     - 3.48 to 3.52 us
     - 3.47 to 3.55 us
   * - q_rail_margin over the samples
     - 0.582 to 0.617 V
     - 0.588 to 0.609 V

The ratio's spread at these seeds is about a sixth of the row's bound, and half of the 0.31 % of
the project's own seed in CI's run.

The comparator's runt row
-------------------------

Case R19 comes from the review of milestones 2 and 3. Figures are from ``signoff sim
signoff/biquad.toml comparator|comparator_noise --corner X``, 16 samples at tt with ``--samples 16
--seed N -j 2`` for the mismatch runs, on the comparator, jb_control and the output load as
schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - osc_runts counted every OSC transition beyond the expected one. At seeds 101 and 4242 one
       sample in each read 4 and 2, from clean full-swing pulses of one or two CLK periods where
       the decision went high, low and high within about 2 uV of the offset. A counter can't see
       that: the oscillation moves 31 mV per CLK cycle at its slowest zero crossing and the
       comparator's noise floor is 79 uV or more.
     - medium
     - osc_runts now counts pulses more than 0.5 ns shorter than a CLK period and excursions that
       do not reach the other rail band. The bench prints the total of transitions
       (osc_transitions) and the span of input over which OSC transitions more than once
       (osc_band_uv). Own rows osc_band and osc_band_mismatch hold that span to 7 uV, a tenth of
       the noise floor at ss_cold, and comparator_noise_floor holds the floor at 70 uV or more at
       every corner (design notes). The planted fault master_from_q gave a 2 uV band at ff_hot, as
       good samples do, and fails no sound row, so it was replaced by output_from_setb.
     - comparator bench at tt, ss_cold and ff_hot: osc_runts 0, osc_transitions 2, osc_band 0 at
       each. comparator_noise_floor 98.1, 79.0 and 121.1 uV. output_from_setb: osc_runts 97, 85
       and 77, osc_band 21.8, 18.8 and 16.8 uV. master_from_q at ff_hot: osc_runts 0, osc_band
       2 uV (passes). Tests of runts.py with known records (tests/cases/runts.toml). Mismatch runs
       in the table below, where the old row's reading is taken from the same waveforms. The
       comparator bench was not run at the crossings outside CI with the new rows;
       comparator_noise_floor reads 75.0 uV at fast_cold.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure, 16 samples at tt
     - project's seed
     - seed 101
     - seed 4242
   * - osc_runts_mismatch
     - 0 in every sample
     - 0 in every sample
     - 0 in every sample
   * - osc_band_mismatch (uV)
     - 0 in 12, 2 in 3, 3 in 1
     - 0 in 14, 2 in 2
     - 0 in every sample
   * - osc_transitions
     - 2 in 12, 4 in 3, 6 in 1
     - 2 in 14, 4 in 1, 6 in 1
     - 2 in every sample
   * - old osc_runts, same waveforms
     - 2, 2, 2 and 4 in four samples
     - 2 and 4 in two samples
     - 0 in every sample
   * - offset (mV)
     - -6.76 to 13.24
     - -13.73 to 6.24
     - -9.34 to 9.54

The samples that failed the old row at seeds 101 and 4242 in the review (offsets 5.538 and
8.015 mV) are not in these runs. The draws have moved since, most likely with the setting 2 logic
that jb_control gained ahead of the comparator in the bench.

Counter against the transistors
-------------------------------

The counter in d_cosim read the transistor macro's OSC from start to done at the three CI corners,
outside CI (``make -j3 counter_runs`` at 9c725b7, sweeps/counter.toml, jb_ota extracted and the
other leaves as schematics), with the study's limits 2533 and 4291. The runs shared the machine with
two CI runs and took 56 to 76 minutes of wall time each, so they stay outside CI (design notes).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - count
     - 3293
     - 4085
     - 2639
   * - CLK cycles over the same 64 output periods
     - 3292.69
     - 4084.61
     - 2638.48
   * - counter_count, difference (at most 1)
     - 0.31
     - 0.39
     - 0.52
   * - counter_pass
     - pass
     - pass
     - pass
   * - done after start (us)
     - 116.6
     - 132.2
     - 103.2

Count limits and the model's corner
-----------------------------------

Cases from the review of milestones 2 and 3 that concern the count-limit study and the model.
Figures come from ``make study_inputs`` (sweeps/study.toml: the model bench at ss and ff at 27 C and
1.8 V with typical passives, at tt over -40, 27 and 125 C and 1.62, 1.8 and 1.98 V, and at tt,
ss_cold and ff_hot; the resistor_unit bench; the osc bench's 16-sample run) and ``make study``, with
jb_ota extracted and the other leaves as schematics. The inputs were made again on the network as
built for the second damping setting (units of W = 2.85 um, L = 16.32 um, RY, RX2 and the second
limiter in place) and with the model's limiter lag, after the OTA's repairs. They must be made again
when the network changes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The count limits held at 27 C only. In the study's own population (seed 1) 10 of 100,000
       parts passed 2533..4291 with their -3 dB corner outside 0.75 to 1.30 MHz at another
       temperature or supply (escape 100 ppm, at most 170 ppm).
     - high
     - The study judges every part at -40, 27 and 125 C, each at 1.62, 1.8 and 1.98 V. Resistors
       follow R(T) of a simulated unit, the OTAs and switches follow the model bench's fits at tt
       at each condition, and the transistors' process comes from ss and ff runs at 27 C and
       1.8 V. count_lo and count_hi map the window's ends through fosc at 27 C over the highest and
       over the lowest corner of each part. The study's figures are scaled to the transistors'
       by each run's transistors-to-model ratio. The OTA's second pole, which sat at its bound,
       is dropped (design notes).
     - study/report.md at the study's rework for the Q screen (below): limits 2583..4038, no
       escape in the plain population and 14 losses, every one listed. Known-answer tests of the
       good-part rule (tests/cases/good_parts.csv: good at 27 C and bad at 125 C, bad only at
       -40 C, bad only at 1.62 V, conditions in both orders) and of the limits from unequal ratios
       in both orders.
   * - R15
     - The study's good or bad call rests on the model's -3 dB corner, which no row compared with
       the transistors.
     - medium
     - The model bench runs the fitted model's and the transistors' filter-mode ac with the input
       common mode at VDD/2, as the ac bench does, and prints f3db_error_pct. Own row model_f3db
       within -1 to +1 % at every corner.
     - model bench in the runs of ``make study_inputs`` (sweeps/study.toml, with the model's QT pin
       and limiter lag): model_f3db -0.328, -0.416 and -0.303 % at tt, ss_cold and ff_hot, and
       -0.380 to -0.302 % at the ten other runs; model_fosc 0.086, -0.037 and 0.124 %
       (study/inputs/runs.md). Tests of the corner's measure
       with Butterworth, Q = 1 and one-pole responses.
   * - Q5
     - tc1 alone maps temperature wrongly, so the window at 27 C was set from the wrong drift.
     - medium
     - The map comes from the resistor_unit bench (one unit and one RX segment at tt and both
       sheet corners, ``--at temp=-40,27,125``). In the kit's continuous models, which signoff
       simulates, the heads have no temperature coefficient, so the unit of W = 2.85 um,
       L = 16.32 um reads R(-40)/R(27) = 0.9731 and R(125)/R(27) = 1.0579, against 0.966 and
       1.050 from tc1 alone and 0.981 and 1.062 from the coefficients of the other model set.
     - study/inputs/resistor_unit.csv; the map agrees within 1.3e-4 at the sheet corners. The
       typical part's window at 27 C and 1.8 V is 0.7942 to 1.2644 MHz. Known-answer tests of
       the map (tests/cases/resistor_unit.csv) and of a part moved to 125 C.

   * - R21
     - The study's escape figure was its population's size: 19 bad parts among 100,000 read no
       escape with the guard band or without it.
     - high
     - The passives' draws are turned into u along the RC product and v across it. Shells of u
       whose box (both ends of the shell, v and x_fet to 6 sigma, every mismatch term to 6 sigma
       with linear sensitivities) holds every part good and passing add only their mass outside
       the box; every other shell gets 5,000 to 40,000 draws of its own, weighted by its exact
       mass. Parts beyond the Q window are drawn along Q's gradient in the mismatch terms, 33 and
       44 sigma out. Escape per passed part and per bad part and yield loss, with 95 % bounds, for
       guard bands of 0 to 3 sigma and for each screen ("Analog and Mixed-Signal Test", section 5).
     - study/report.md: at 3 sigma, escape per passed part at most 4.86 ppm, per bad part at most
       2.65 %, yield loss 145.3 ppm (at most 157.9 ppm). At 0 sigma the escape reads 5.12 ppm (at
       most 11.8 ppm), so the bound now tells the guard bands apart. The goal (escape below 10 ppm at a loss below
       100 ppm) is met with 1 sigma, not with 3 (signoff/pending). Known-answer tests of the
       strata, the truncated draws and the bounds.
   * - R22
     - The map from model to transistors ignored the passives and was checked only at ss_cold and
       ff_hot.
     - medium
     - The map takes tt runs with both passives high and low at the condition's temperature, along
       (x_res + x_cap) / 2, and the study rebuilds every corner of the inputs, the five crossings
       among them, through the population's path and gives each one's error.
     - study/report.md, "Model and transistors", with the inputs' runs at tt with the passives
       high and low at -40, 27 and 125 C and at the five crossings. Rebuilt there, the corner is
       within -0.005 to +0.105 % of the transistors' and fosc1 within -0.17 to +0.27 %, while
       fosc2 reads -0.99 to +0.82 % and the count ratio -0.54 to +0.86 % off, most at hot and low
       supply. The ratio is read at 27 C. Known-answer tests of the map over the passives and of
       a rebuilt corner.
   * - R23
     - The study counted every part at exactly 27.0 C and 1.8 V.
     - medium
     - The tester's condition, 27 +- 3 C and 1.8 V +- 1 %, is a stated input. Nine parts (process
       and passives at -3, 0 and +3 sigma) are counted at its four corners with the fits
       interpolated between the runs, and each limit moves inwards by its largest shift toward it.
     - study/report.md: count1 moves at most 0.161 % (count_lo up) and 0.152 % (count_hi down), the
       ratio at most 0.005 %. Known-answer tests of the interpolation and the shift rule.
   * - R24
     - No test failed on eight mutations of the code that sets the limits, nor on an input file
       holding another run.
     - medium
     - Known-answer tests of the count and ratio rules (synthetic populations with exact counts,
       in both orders), the mismatch bound (1.437 at 16 samples), the harmonic shift and its map,
       the transistors' map and the corner check; every input file's first line must name its own
       corner. ``make study_mutations`` runs the tests against each mutation on a scratch copy.
     - study/mutations.md, copied into study/report.md: every mutation fails at least one test.

Cases from the review of milestones 2 and 3
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The logic bench's parts below and above the limits lay 15% beyond them, and its expected
       verdict was left open within one count of a limit, so exclusive limits or a verdict taken
       on the count before its last increment passed every check.
     - medium
     - logic/exact_count_bench.sv drives the counter in Icarus with an arming edge and 64 OSC
       periods of whole CLK cycles that add up to count_lo - 1, count_lo, count_hi and
       count_hi + 1, with the limits read from the study's file. Each case has its exact count and
       verdict, and every miss adds to bench_failures. The bench reads its cases, the model's and
       the exact ones, from tests/cases/logic_cases.txt, and refuses a missing or garbled file.
     - logic_bench (``signoff sim signoff/biquad.toml logic --corner tt``): counts 2532, 2533,
       4291 and 4292 read exactly, with fail, pass, pass and fail, and bench_failures 0. Patched
       copies of the counter outside the repository failed it: ``>`` for ``>=`` at count_lo
       (1 failure), both limits exclusive (2), the verdict on the count before its last increment
       (2). The planted fault arming_edge_period gives 20 failures, 8 of them in the new cases.
   * - R18
     - The flow timed the counter at ss, 100 C and ff, -40 C only. The kit also holds ss at -40 C,
       1.60 V, which in SKY130 can be the slower view by temperature inversion.
     - low
     - flow/config.mk gives the stock flow three corners, slow (ss, 100 C, 1.60 V), slow_cold (ss,
       -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V), each with its own Liberty, so the flow repairs
       against all three. flow/corners.tcl and flow/report.py report every corner, and a test
       holds the report's corners to the flow's.
     - flow (``signoff sim signoff/biquad.toml flow --corner tt``): setup slack 9.924, 9.077 and
       14.840 ns at slow, slow_cold and fast, hold slack 0.586, 0.605 and 0.109 ns, no route or
       antenna violation. The cold ss view is the slowest, and sets flow_setup at 9.077 ns.
   * - R17
     - layout/merge_fingers.py added each finger's ad/pd to the group's drain as written, so
       fingers that Magic wrote with drain and source the other way round moved source junctions
       onto the drain: against Magic's own per-finger netlist, xp and xn carried +17.9%, fp and fn
       -5.4%, tail +7.0% and sp and sn -9.3% of their junction area. Its unit test locked the
       error in.
     - low
     - A swapped finger's ad/pd and as/ps trade places before they are summed, and the script
       now fails unless every net keeps the junction area and perimeter it had in Magic's
       netlist. The test's swapped finger X1 is held to its nets, in either order of the fingers.
     - Every net of the merged OTA now matches Magic's per-finger netlist to the printed
       precision. stab at tt (``signoff sim signoff/biquad.toml stab --corner tt``, extracted
       OTA): ota_pm 87.42 and 78.63 deg before, 87.39 and 78.60 deg after (OTA1, OTA2), cmfb_pm
       63.63 and 61.35 deg before, 63.64 and 61.36 deg after. ota_gain
       (``signoff sim signoff/ota.toml ota_gain --corner tt``) reads 83.08 dB before and after,
       because signoff/ota.toml simulates signoff's own extraction with one device per finger.
   * - R17
     - The OTA's extraction held the metal4-to-metal3 overlap inside every MIM (87.4 fF across
       each Miller capacitor, 4% of Cc, and 75.6 fF from SENSE to VSS under CS), which the top
       plate screens and the kit's MIM model already holds.
     - low
     - The kit's Magic rules put the plate's plane after metal5, so no plate shields metal3 from
       metal4 (design notes). A step after extraction, layout/mim_overlap.py, takes each plate's
       area times the kit's 84.03 aF/um2 off the one capacitor between its nets, fails where it
       finds no MIM, no such capacitor or less than the overlap, and passes every other line
       through. signoff/ota.toml now simulates the same netlist. The kit's rule stands in
       signoff/pending as a 'tool:' row.
     - Against a Magic extraction of the same layout with the plate's plane between metal3 and
       metal4 (outside the repository), every capacitor between MIM plates agrees within 0.33 fF
       and no other capacitor differs by more than 0.17 fF. stab at tt (``signoff sim
       signoff/biquad.toml stab --corner tt``, extracted OTA): ota_pm 86.17 and 77.19 deg (OTA1,
       OTA2) against 87.39 and 78.60 deg before, cmfb_pm 62.60 and 60.21 deg against 63.64 and
       61.36 deg. ota_gain (``signoff sim signoff/ota.toml ota_gain --corner tt``): 83.08 dB
       as before, unity gain 106.5 MHz against 103.5 MHz.
   * - R17
     - At ff_hot the fold cascode MCN1 had 0.196 V from drain to source against a Vdsat of
       0.195 V, because NC from the W/L = 1/3 diode XMNC rose to 1.278 V there.
     - medium
     - XMNC is 1.15/3 um, which lowers NC to 1.216 V at ff_hot and 0.982 V at ss_cold. The
       cascode's margin at ff_hot and the sink's at ss_cold are then equal (54 and 55 mV,
       schematic), where the sink's margin at ss_cold was 83 mV before. Own row
       fold_cascode_headroom: the cascodes' drain-source voltage in the extracted OTA against
       0.20 V, the largest Vdsat over the corners in a schematic run, rounded up.
     - stab at tt, ss_cold and ff_hot (``signoff sim signoff/biquad.toml stab --corner C``,
       extracted OTA): fold_cascode_vds_v 0.453, 0.592 and 0.244 V, sink 0.265, 0.182 and
       0.408 V. A schematic run of the stab deck's circuit with the old diode read 0.196 V at
       ff_hot, which the row fails. ``signoff run signoff/ota.toml``: DRC and LVS clean, ota_dc_gain
       82.51, 82.70 and 77.74 dB at tt, ss_cold and ff_hot (83.08, 83.2 and 77.2 dB before).
   * - R17
     - res_high_po was used at W = 1 um, a width that the kit's device generator does not offer.
     - low
     - The nulling resistors RZ1 and RZ2 are 1.41 um wide and 3.27 um long, 1013 Ohm at tt as
       before, and Magic extracts them as the kit's 1.41 um device. The averaging resistors RA1
       and RA2 stay at 1 um: at 1.41 um their twenty segments need twice the area under CS and
       would push into the core and the compensation resistors, a new floorplan of the cell.
     - ``signoff run signoff/ota.toml`` at the same change (DRC, LVS, ota_dc_gain).
   * - R17
     - OTA2's common-mode return ratio has an open-loop right-half-plane pole near 11 kHz. The
       loop is stable (one counter-clockwise encirclement), but a latched loop with T(0) near
       -127 could print the same phase margin, and nothing else told them apart.
     - medium
     - The stab deck ends with a transient from its operating point that kicks each OTA's sense
       node with 1 uA for 50 ns. benches/loopgain.py prints the share of each output
       common-mode excursion left 2.7 us later (cm_kick_residual): a stable loop returns (near
       0), a latched one runs to a rail (1). Own row cmfb_returns, at most 0.1, at every corner.
       Its tests hold a decaying and a growing kick to 0 and 1 and give each OTA its own figure.
     - stab at tt, ss_cold and ff_hot (extracted OTA): cm_kick_residual below 0.0001 for both
       OTAs after 34 to 39 mV excursions. A copy outside the repository with the CMFB pair's
       gates exchanged (schematic OTA) settled at a rail, where the kick moved the common mode
       by nothing and the figure refused to read, so the row fails there too.

The Q screen: review of the second damping setting
---------------------------------------------------

The plan of the second damping setting was reviewed twice before it was built. The first plan
(RQ in series with a copy RQ' at VG1, a crossed RX2 and a second limiter at VG2) was worked through
by a reviewer with a behavioural model of the half circuit, built from the Verilog-A model's
equations and the model bench's fitted parameters, and with single-cell ngspice runs of the
limiter and the off switches. One hard-wired transistor run at tt came before it (design notes).
Its case Q6 changed the plan to the crossed RY below, and the revision was reviewed again.
Cases Q1 to Q5 come from the earlier review of the plan itself. Figures marked qratio or qscreen
are from ``signoff sim signoff/biquad.toml qratio|qscreen --corner X`` with jb_ota extracted and the
other leaves as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A crossed RY against RQ with the limiter at VG2 and negative net damping at VG1 reads
       RQ/RY, so Q errors from R2, R3, C1 or C2 read in the wrong direction (R3 at 0.8 R read
       +3.2 %).
     - high
     - Positive net damping at VG1 (Qd = 2Q), a crossed RX2 and the second limiter at VG2, so
       w2 = w0 sqrt(1 - 1/Qd^2) reads Q with the right sign from every element. As built the net
       damping is RQ against a crossed RY = 2 RQ (case Q6), which keeps it positive.
     - qscreen rows q_sign_rq, q_sign_r2, q_sign_r3, q_sign_c1, q_sign_c2, q_high_reads and
       q_low_reads at every corner. At tt: RQ x0.9 +39.5 %, RQ x1.1 -13.1 % (1.256), R2 x0.8
       -9.6 %, R3 x0.8 -9.4 %, C1 x1.2 -6.1 %, C2 x1.2 +9.9 %, C1 x0.81 1.610.
   * - Q2
     - The first plan's damping range failed at both ends: a part at Q +10 % ran away to DC
       saddle points, and a good part at Q -10 % and a bad one at -13 % read within the limiter's
       own spread.
     - high
     - RX2 = R lies between the start condition and the DC condition with about 30 % margin either
       way at nominal and 13 % at Q -10 % from C1 or RQ.
     - q_low_reads and q_low_amplitude (C1 x0.81 oscillates and reads above the window),
       q_low_start (C2 x1.235 from rest), q_high_reads (RQ x1.1 reads below it), at every corner.
   * - Q3
     - Moving the built limiter to VG2 for setting 1 costs setting 1 about 1.1 % and loses the
       cancellation of OTA1's excess phase.
     - medium
     - Setting 1 is unchanged. The second limiter at VG2 works in setting 2 alone, and the first
       is off there.
     - osc bench rows osc_error and function at every corner, unchanged within 0.02 points at tt.
   * - Q4
     - The model's 3 % agreement is too loose for a ratio that moves 0.8 to 1 % per 1 % of Q.
     - medium
     - Own row model_ratio within +-0.5 % at every corner, with the second limiter fitted over its
       whole conducting range, and model_fosc2 for setting 2's frequency within the +-3 % of
       setting 1's row.
     - model bench (``signoff sim signoff/biquad.toml model --corner X``, one run with QT rising
       at 42 us): model_ratio 0.360, 0.390 and 0.267 % at tt, ss_cold and ff_hot, model_fosc2
       -0.273, -0.425 and -0.143 %. The first attempt, with the second limiter's DC fit alone, read
       0.715, 0.627 and 0.796 % (design notes, the limiters' lag).
   * - Q6
     - As first planned, setting 2 damps through RQ, RQ' and a new switch, never through the
       damping switch SQ of filter mode. A stuck-open SQ, which leaves the filter undamped, and the
       planted standard-Vt SQ read as good parts, while RQ' and its switch, which are test only,
       move the ratio of a good filter.
     - high
     - Setting 2 keeps the filter's damping branch (RQ through SQ) and lowers the net damping with
       a crossed RY = 2 RQ through its own switch at VG1, so Qd = 2Q as before. RQ and SQ now read
       at twice the rate of R2, R3, C1 and C2 (d ln Qd / d ln RQ = RY/(RY - RQ) = 2), and RY,
       fourteen matched units, at the rate of one. The reviewer's alternative (a switched C1' = 3 C1) reads as well
       but costs 48 pF of MIM. A C2 split (one unit in setting 2) needs no area but runs setting 2
       at 1.4 w0, where the OTAs' term spreads the ratio over +-2.8 % between the corners in the
       behavioural model, against +-0.3 % for RY.
     - qscreen q_high_reads and q_sign_rq at every corner. With SY meeting RQ at SQ (case Q17),
       qratio at tt reads 1.4458, and a run of the qratio bench at tt on a copy with SQ's gates
       tied off (not kept as a planted fault) read q_ratio 1.017, no damping and the right sign.
   * - Q7
     - The fault first planned (the second limiter enabled by TEST alone) moves no setting 2 row,
       and shows only in power-down with TEST high, which no bench ran (its divider draws 9 uA at
       ff_hot).
     - medium
     - A macro held in power-down with TEST and QT high and CLK running has its own bench,
       power_hold, and row ipd_test_held at the specification's ipd bound. (It first sat in the
       power bench as a third macro, which then ran past its time-out in CI; design notes.) The
       planted fault is RY drawn with RQ's seven units (crossed_damping_seven_units), which leaves
       no net damping in setting 2.
     - power_hold: ipd_test_held 0.63, 0.54 and 3.02 uA at tt, ss_cold and ff_hot (CI run at
       da50506). The fault reads q_ratio 1.039 at tt on
       the short qratio bench.
   * - Q8
     - The plan's behavioural corner runs used the thermal voltage of 27 C, which reverses the
       order of the corners and overstates the amplitude at ff_hot.
     - medium
     - The behavioural runs were repeated at each corner's temperature, and the transistors
       settle it.
     - qratio: q_ratio 1.4452, 1.4477 and 1.4396 at tt, ss_cold and ff_hot; OUT2 1.09 Vppd at tt.
   * - Q9
     - The model's limiter has no phase lag and the node behind RL no capacitance, and both move
       the ratio by several tenths of a percent.
     - medium
     - Each limiter's current passes one pole in the model, fitted from a block run driven by a
       sine at its setting's frequency and swing, the second limiter through RL, so the pole takes
       in the node behind RL as well; that node has no capacitance of its own in the model. The
       fitted lags are 5.6 to 7.0 ns on the second limiter and 5.5 to 9.1 ns on the first at the
       three corners.
     - model bench, model_ratio (figures under Q4); known-answer tests of the lag's fit
       (tests/test_model_fits.py: a clipped sine through a 10 ns pole, no lag, a lead, a reversed
       current, a short or garbled run).
   * - Q10
     - The ratio's response per 1 % of Q differs between elements (RQ 0.5, C1 0.8, R2 and R3 1.2
       in the first plan), so no pair of ratio limits matches the filter's Q window of +-10 %.
     - medium
     - The ratio limits and the Q window belong to the tester's Q screen and its study, which the
       next milestone builds. With RY, RQ reads about 1.3 % per 1 % of Q (Q +10 % from RQ moves
       the ratio -13 %), against 0.6 to 1 % from R2, R3, C1 and C2. The bench moves every element: RQ +-10 %, R2 and R3 x0.8, C1 x0.81
       and x1.2, C2 x1.2 and x1.235.
     - qscreen at every corner; the study's element table (study/report.md, "Q screen per
       element"): with ratio limits 5617..6811, RQ trips them at Q -5.4 and +3.3 %, R2, R3 and C2
       near -10.3 and +6.9 %, C1 at -10.0 and +6.5 % (model).
   * - Q11
     - The counter has no second count and no ratio limits, so nothing checks the ratio's verdict.
     - medium
     - The counter's second count, its ratio limits and their bench belong to the next milestone,
       listed in signoff/pending.
     - signoff/pending.
   * - Q12
     - C2 x1.235 is a slower start at Q -10 % than C1 x0.81, and the limiter's rest conductance
       at the hot crossings slows it further.
     - low
     - qscreen starts setting 2 from rest at C2 x1.235 as well. The second limiter is the same
       cell as the first, whose rest conductance has its own row.
     - q_low_start at every corner; limiter_rest.
   * - Q13
     - In power-down with TEST and QT high the circuit holds setting 1's network, while the
       architecture's mode table says setting 2; TEST rising with QT high gives a one-gate CROSS
       pulse.
     - low
     - QT acts only with TEST high and PD low, so power-down holds the networks that TEST alone
       selects, as before. The README's mode table says so. The CROSS pulse lasts one gate delay
       and switches a 140 kOhm branch.
     - power bench (third macro).
   * - Q14
     - A ratio timed with CLK in one setting and not in the other carries the comparator's
       kickback on one side only.
     - low
     - q_ratio comes from the qratio bench, with CLK held low in both settings. qscreen times
       setting 2 with CLK and prints its ratio beside it.
     - qratio and qscreen at tt: 1.4452 and 1.4436 (first topology, same bench).
   * - Q15
     - The planned benches add about 45 CPU minutes to CI, past its 30-minute aim.
     - low
     - Setting 2 leaves the osc bench. The ratio, its mismatch run and the planted fault use the
       short qratio bench (about 40 s a run, CLK held low); only qscreen runs CLK.
     - CI's wall time in the README.
   * - Q16
     - A one-gate EN1 pulse when PD rises in setting 2, and the one-gate CROSS pulse of case Q13.
     - low
     - None needed: each lasts about 0.1 ns and only enables a limiter or a 140 kOhm branch.
     - Read from the jb_control netlist over all eight input states.
   * - Q17
     - With SY at VG1, an open SQ leaves a = -1/RY, of the same magnitude as the nominal damping,
       so the ratio barely moves to first order; the transistors catch it only because the OTAs
       clip (q_ratio 1.525 with both outputs at the rails), and a band of SQ Ron near 10 RQ reads
       inside the window.
     - high
     - SY's virtual-ground end meets RQ at the damping switch (node rqp), so SQ carries the net
       current of RQ and RY. An open SQ now gives no damping and a ratio near 1, and a rising Ron
       lowers the damping monotonically. SY's end sits about 0.3 mV from VG1.
     - qratio at tt: 1.4458 nominal, 1.017 with SQ's gates tied off (copy, not kept).
   * - Q18
     - The revision's behavioural RQ moves scaled RY with RQ. With RQ alone, +10 % moves the ratio
       about -13 % and -10 % about +40 %, so the mismatch row was derived from a wrong move.
     - medium
     - The moves are restated from the transistors' qscreen runs, and q_ratio_mismatch is derived
       from the 13 % move (3 sigma within a quarter of it, sigma/mean at most 1.08 %).
     - qscreen at tt, ss_cold and ff_hot: RQ x1.1 reads 1.256, 1.260 and 1.251; the mismatch run
       at tt reads sigma/mean 0.31 % (qratio, 16 samples).
   * - Q19
     - RQ now weighs about twice as much as C1, C2 or R3 in the ratio, so ratio limits that catch
       C1 at Q +10 % fail good parts with RQ near x1.04, and one shorted RQ unit (filter Q -7.7 %)
       reads +24 %.
     - medium
     - The ratio limits, the Q window per element and the yield loss from RQ unit defects belong
       to the tester's Q screen, its study and fault campaign, listed in signoff/pending for the
       next milestone. RQ is a ratio of like units, so its spread is mismatch and defects.
     - signoff/pending.

The test as built: review of the fourth milestone
-------------------------------------------------

Two reviewers read the circuit and the test side of the second damping setting as built, with
their own short runs on copies. Cases R20 to R25 are theirs; R21 to R24 concern the count-limit
study and stand with its other cases in the section "Count limits and the model's corner", and the
study's inputs part of R22 stands here. Figures marked input_move, qratio, osc or qscreen are from ``signoff sim signoff/biquad.toml BENCH --corner X --samples 0`` on main after
the repair, with jb_ota extracted and the other leaves as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - R1 stayed connected in test mode, and setting 2 has a DC gain of about 3 from the input to
       OUT2, which drives the second limiter through RL. With 40 mV held at the input q_ratio read
       +0.9 %, and with 100 mV held setting 2 stopped crossing zero, so a good part failed by
       time-out. The input_move deck run on a copy of the earlier network at tt (100 mV
       differential, common mode VDD/2 + 0.1 V) found no rising edge of setting 2 from 60 to
       84 us.
     - high
     - R1's two switches at VG1 follow EN (TEST and not PD), so R1 opens in both test settings and
       stays closed in filter mode and in power-down, where the network rests at the input common
       mode through it. Setting 1 loses nothing: with R1's conductance gone from VG1 the first
       integrator's excess phase falls, and setting 1 moved +0.6 % toward the -3 dB corner
       (osc_error -1.65 to -1.13 % at tt). The netlist is symmetric, so every test-mode bench
       holds 10 mV differential at the input from the start, which leaves the integrators a
       state to grow from when TEST rises; a part's own offsets do the same on silicon. The
       datasheet states the test-mode input condition.
     - input_move at every corner in CI, rows osc_input_move and q_input_move (at most 0.2 %):
       0.0000 and 0.0001 % at tt, ss_cold and ff_hot. qratio at tt: 1.4518 (1.4459 before),
       setting 1 0.9786 MHz; osc at tt: osc_error -1.129 %; qscreen at tt: every row met.
   * - R22 (inputs)
     - The study mapped the model to the transistors with typical passives alone and checked the map
       only at ss_cold and ff_hot.
     - medium
     - The study's inputs hold model-bench runs at tt and 1.8 V with the passives high and low at
       -40, 27 and 125 C and at the five crossings, each file led by its own command, which
       study/collect.py checks names the file's own corner. Fitting the map in the passives and
       checking it at the crossings belong to the study.
     - study/inputs/runs.md at 2c3d740: model_f3db -0.403 to -0.349 % with the passives moved and
       -0.508 to -0.337 % at the crossings; tests/test_collect.py.
   * - R25 (model bench)
     - The model bench counted setting 2 over at least 11 rising edges, about 10 % of margin at
       0.504 MHz, and a good part with Q 10 % low from RQ would give no figure.
     - low
     - QT rises at 48 us as in the qratio bench, and setting 2 is counted from 58 to 96 us: 19
       periods at 0.504 MHz and 14 at 0.39 MHz.
     - model bench at 6acb569: model_ratio 0.363, 0.386 and 0.273 %, model_fosc2 -0.266, -0.423 and
       -0.140 % at tt, ss_cold and ff_hot; slow_hot 0.288 and -0.202 %; tests/test_model_compare.py.
   * - R25 (small items)
     - The comment on RX2's switch gave 0.4 % of RX2 (1 to 1.3 % at ss_cold); the comment on RL read
       as if setting 2's frequency rose; the planted patch crossed_damping_seven_units rewrote the
       product's comment into a false one; the crossings rows carried figures from before the
       second damping setting; model/fit.py and study/twin.py each wrote the limiter's EKV
       equations, and model/fit.py had grown to 797 lines.
     - low
     - Both comments say what the runs show. The planted patch leaves the product's comment as
       drawn and says so in its first lines. The crossings were run again (section "Crossings
       with R1 open in test mode"). model/ekv.py holds the EKV equations for the model bench and
       the study, and the model bench is split by stage (model/blocks.py, fits.py, compare.py,
       simulate.py, bench.py).
     - The faults check in CI (crossed_damping_seven_units must fail q_ratio); tests of model/ekv.py
       and of each stage; the crossings run.

Review of the input switches
----------------------------

The opening of R1 in test mode (case R20) was reviewed as built by a reviewer who read the
specification, the plan and the change, and made short runs on copies. Figures are transistor runs
(jb_ota extracted, the other leaves as schematics) unless a row says model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The change added EN and EN_B to jb_network's ports, but the stab bench instances the
       network by hand and kept the old list, so ngspice stopped on "too few parameters" and every
       stab row (ota_pm, cmfb_pm among them) read no value at every corner.
     - high
     - The stab deck passes en and en_b. tests/test_deck_ports.py holds every instance of our own
       subcircuits in the benches and spice levels to the subcircuit's port count.
     - stab at tt: ota_pm 76.51 deg, cmfb_pm 59.94 deg, every row met; the test in CI's pytest.
   * - R27
     - Opening R1 raised setting 1 by 0.50 to 0.60 % (0.9734 to 0.9788 MHz at tt) while the -3 dB
       corner stayed, but the study's inputs were made before the change and its equations still
       loaded VG1 with R1 in test mode. Rebuilt with R1 open on the old inputs (model, 100,000
       parts, seed 1), the study's rule set 2579..4045 against the committed 2593..4067, so
       count_hi stood 22 counts high and its guard band had shrunk from 0.73 to 0.19 %.
     - high
     - The study's equations open R1 in both test settings, its inputs are made again on the
       network as changed, and the limits follow (cases R21 to R24).
     - make study_inputs and make study at fa68e03: count_lo 2583 and count_hi 4038, each 0.74 %
       inside its window end; the study's equations follow the compiled model within 0.0005 % in
       both settings (tests/test_study_model.py).
   * - R28
     - R1's PMOS switches are lvt with their gates at VDD, so an input at or near VDD leaves them at
       Vgs = 0. At ff_hot the current into VG1P is 0.58 nA for an R1 end from 0.3 to 1.5 V, 0.13 uA
       at 1.74 V and 24 uA at 1.98 V. With INP at VDD and INN at VSS while oscillating, setting 2
       moved from 0.8451 to 0.8171 MHz and the ratio from 1.4457 to 1.4953 (+3.4 %), outside the
       q_ratio window, so R20's failure returns through the leakage. At INP = VDD - 0.25 V the move
       is 0.001 %.
     - medium
     - The datasheet's test-mode input condition keeps each input within VDD - 0.25 V, which the
       specification's input common-mode range of VDD/2 +- 0.1 V with 100 mV differential holds
       with 0.6 V to spare; a driving stage that rails its output in power-down must not be in
       power-down during the test. A T-switch (two switches in series with the middle node held at
       VCM in test mode) would remove the condition; it is not built and stands in
       signoff/pending.
     - The reviewer's runs on copies (a DC sweep of the R1 end and an input_move deck stepped to
       the rails at ff_hot); signoff/pending, input_rail_leak.
   * - R29
     - The input_move bench read setting 1 from 12 us after TEST, but at the slow hot crossing
       setting 1 settles within 1 % only 17.5 us after TEST, so the crossing run stopped on
       "the amplitude moves". From rest with no held input a nominal part at slow_hot settled
       48.8 us after TEST (from about 5 uV left by the switching), and one mismatch sample (seed 1)
       33.9 us after, against the counter's 50 us hold-off. Growth takes 3.7 us per e-fold at
       slow_hot and 2.3 us at tt.
     - low
     - input_move reads setting 1 from 20 us after TEST, and its segments moved out to keep
       18 us windows. The tester counts at 27 C, where growth is fastest; the datasheet gives the
       settling from rest. At tt, four mismatch samples with the input held at exactly VDD/2 settled
       10.5 to 12.6 us after TEST and read q_ratio 1.4526 to 1.4551 (copy of the qratio deck,
       seed 5), so a part's own offsets start it.
     - input_move at every corner in CI; the crossings run of input_move.
   * - R30
     - The datasheet did not say that R1 opens, gave no test-mode input condition and kept the
       typical figures of the earlier network.
     - low
     - The datasheet's pins, modes and "Input during the test" follow the change, and its figures
       come from this milestone's runs.
     - doc/datasheet.md.

The reviewer also checked and found sound: the control's timing at ss_cold (EN_B falls 1.8 ns after
TEST, CROSS_B 2.5 ns, EN 4.1 ns, EN1 5.0 ns, CROSS 5.9 ns, so R1 never sits open without damping
for more than a few ns); power-down, where EN_B is the NAND of TEST_I and PD_B, so R1 is closed
whenever PD is high; the coupling through the off switch (0.16 fF, about 20 uV at OUT1 per volt of
input); a 1 Vppd differential sine at 1.2 MHz at the input at ff_hot, which left both settings'
frequencies unchanged to five digits; VG1's common mode in test mode (0.978 to 0.979 V at ff_hot
for every input common mode tried); and the power bench's shorter power-down hold (ipd 2.872 against
2.867 uA and wake 0.3773 us in both at ff_hot, held 10 and 20 us).

Crossings with R1 open in test mode
-----------------------------------

``make -k -j3 crossings`` was run again on the network as changed for case R20 (R1 opening in test
mode, the input-move bench added; ``sweeps/crossings.toml``, jb_ota extracted, the other leaves as
schematics), for every bench of the list but the model bench, whose crossing runs feed the study's
inputs (case R22). The stab runs were repeated after case R26's
repair, and the input_move runs after case R29's. Misses are in bold and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 14

   * - Row
     - ss, 1.62 V, 125 C, passives high
     - ff, 1.62 V, 125 C, passives low
     - ff, 1.98 V, -40 C, passives low
     - ss, 1.62 V, -40 C, passives low
     - ff, 1.98 V, 125 C, passives high
   * - f3db (MHz)
     - **0.735**
     - 1.234
     - **1.343**
     - **1.350**
     - **0.730**
   * - function, at OSC (MHz)
     - **0.728**
     - 1.221
     - **1.327**
     - **1.336**
     - **0.723**
   * - osc_error (%)
     - -0.95
     - -1.10
     - -1.26
     - -1.22
     - -0.94
   * - osc_amplitude (Vppd)
     - 0.564
     - 0.525
     - 0.812
     - 0.656
     - 0.739
   * - q_ratio
     - 1.4425
     - 1.4391
     - 1.4584
     - 1.4523
     - 1.4493
   * - osc_input_move, q_input_move (%)
     - 0.0002, 0.0002
     - 0.0000, 0.0000
     - 0.0000, -0.0007
     - 0.0001, 0.0003
     - 0.0000, 0.0000
   * - op_common_mode_ac, worst of three input common modes (mV)
     - 12.3
     - **22.0**
     - 11.6
     - 16.2
     - 10.0
   * - wake_common_mode, startup_common_mode (mV)
     - 11.6, 11.5
     - **21.0**, **20.9**
     - 11.3, 11.3
     - 15.5, 15.5
     - 9.6, 9.6
   * - limiter_rest (uS)
     - **2.40**
     - **3.68**
     - 0.36
     - 0.68
     - 1.36
   * - ota_pm, cmfb_pm (deg)
     - 80.0, 60.8
     - 71.4, 56.9
     - 77.0, 58.0
     - 71.7, 52.2
     - 81.6, 65.1
   * - ipd, ipd_test_held (uA)
     - 0.63, 0.63
     - 1.68, 1.76
     - 0.68, 0.68
     - 0.54, 0.54
     - 2.87, 3.02

- The -3 dB corner and the count leave the window at the same four crossings as before (case R9).
  Opening R1 moved setting 1 toward the corner, so osc_error now reads -0.9 to -1.3 % there,
  against -1.5 to -1.9 % before.
- The input moves the count by less than 0.001 % at every crossing, and the count ratio holds
  1.439 to 1.458.
- At ff, 1.62 V, 125 C the CMFB's systematic offset puts the output common mode 20.9 to 22.0 mV
  from VDD/2 in every bench that prints it, against the project's own 20 mV rows; its filter-mode
  figures do not depend on R1's switches.
- The comparator, comparator_noise, power_hold, qratio, startup and limiter benches met every other
  row at every crossing (osc_runts and osc_band 0, the noise floor at least 75.0 uV, q_rail_margin at
  least 0.54 V). iactive, held at tt alone by the specification, reads up to 2.19 mA at ff, 1.62 V,
  125 C and is judged by no row there.

Mismatch at two more seeds, R1 open in test mode
------------------------------------------------

After R1 opened in test mode, the mismatch benches were run once more at seeds 211 and 307, 16
samples each at tt, outside CI (``signoff sim signoff/biquad.toml BENCH --corner tt --samples 16
--seed N -j 2`` or ``-j 3``, jb_ota extracted, the other leaves as schematics). Every sample met
every row.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Bound
     - Seed 211
     - Seed 307
   * - osc_error over the samples (%)
     - -5 to +5
     - -1.36 to -0.85
     - -1.62 to -0.97
   * - osc_edge_error, every sample
     - 0
     - 0
     - 0
   * - q_ratio over the samples
     - 1.42 to 1.48
     - 1.4442 to 1.4607
     - 1.4440 to 1.4557
   * - q_ratio sigma/mean (%)
     - at most 1.08
     - 0.28
     - 0.24
   * - setting 1 settling after TEST (us)
     - 
     - 7.9 to 11.0
     - 7.9 to 11.0
   * - osc_runts, every sample
     - 0
     - 0
     - 0
   * - osc_band over the samples (uV)
     - at most 7
     - 0 to 2
     - 0 to 0

osc_error now sits about half a point nearer zero than at seeds 23 and 31 before the change (-2.10
to -1.51 %), as setting 1 moved toward the -3 dB corner, and its spread within a seed is the same
0.5 to 0.6 points. The count ratio's spread is below the 0.31 % of the default seed before the
change.

Mismatch at seeds 419 and 547, Q screen in four decks
-----------------------------------------------------

After the Q screen's runs were split into four decks, the mismatch benches were run once more
outside CI, 16 samples each at tt (``signoff sim signoff/biquad.toml BENCH --corner tt --samples 16
--seed N``, jb_ota extracted, the other leaves as schematics). The split changes no deck of these
benches, so the runs draw new samples of the same circuit. Not every osc sample finished:

- At seed 419 four osc samples (5, 7, 8 and 9) stopped at the osc bench's time-out, then 20
  minutes, while eleven runs shared the 8 cores; the other 12 are in the table.
- At seed 547 the osc bench ran five runs at a time and was stopped after 9 of its 16 samples had
  finished; the other 7 were not run to the end.

Every sample that finished met every row.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Bound
     - Seed 419
     - Seed 547
   * - osc_error over the samples (%)
     - -5 to +5
     - -1.21 to -0.90 (12 samples)
     - -1.41 to -0.96 (9 samples)
   * - osc_edge_error, every sample that finished
     - 0
     - 0
     - 0
   * - q_ratio over the samples
     - 1.42 to 1.48
     - 1.4429 to 1.4595
     - 1.4437 to 1.4580
   * - q_ratio sigma/mean (%)
     - at most 1.08
     - 0.26
     - 0.28
   * - setting 1 settling after TEST (us)
     -
     - 7.9 to 11.0
     - 7.9 to 11.0
   * - osc_runts, every sample
     - 0
     - 0
     - 0
   * - osc_band over the samples (uV)
     - at most 7
     - 0 to 0
     - 0 to 3
   * - comparator offset (mV)
     -
     - -6.55 to 8.64
     - -4.22 to 7.02

The count ratio's spread stays near the 0.24 to 0.31 % of seeds 211 and 307 and CI's seed, and
osc_error within the -1.62 to -0.85 % of seeds 211 and 307.
