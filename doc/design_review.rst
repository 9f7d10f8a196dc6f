Design review
=============

The plan was reviewed before circuit work by reading and hand calculation, and a second reading
added three cases. Each row below gives the failing case, its severity, the fix or the reason for
none, and the run that covers it. Figures come from schematic netlists in ngspice. "CI run" means
``signoff run signoff/biquad.toml``; single runs were made with ``signoff sim`` on the same
configuration, and the crossings with ``make crossings`` on ``sweeps/crossings.toml``.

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
       with C1, through anti-parallel lvt DTMOS diodes behind a TG at the virtual-ground end.
     - osc bench at every corner in the CI run, which prints osc_vppd and the OTA outputs' margin
       to the rails (osc_rail_margin_v). The amplitude is 1.64 Vppd at tt, 1.97 at ss_cold and
       1.20 at ff_hot, with 0.48, 0.31 and 0.68 V of rail margin, so the waveform stays clear of
       the OTAs' swing, but the amplitude is above the 1.2 Vppd stretch limit at every corner.
       That row is open in signoff/pending.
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
     - One osc run took about 2.5 min at tt on an idle machine. The CI run's wall time is in the
       README.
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
