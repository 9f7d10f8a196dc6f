# Design notes

Each note records a failure met while building the macro, its cause and the fix. Figures are from
schematic simulations in ngspice with `signoff sim` unless a note says otherwise.

## Corner runs at 1.8 V

Every bench deck carried its own `.param vdd=1.8`. ngspice keeps the last definition of a
parameter, so the deck overrode the corner's supply and the ss_cold and ff_hot runs were simulated
at 1.8 V. We removed the line from every deck, so the supply comes from the corner alone. All
corner figures in the documents were taken after this fix.

## Loop-gain script refused a stable loop

The stab post script refused any loop whose phase at the lowest frequency was not near 0 deg, as a
guard against positive feedback. Broken at OTA1's output, the differential loop runs through both
integrators, so it starts at -180 deg and is stable. OTA1's common-mode loop also starts at -180 deg,
because the network feeds OTA1's output common mode back to its own input pair through RQ and C1,
and that inner path has a gain above one while the CMFB loop is open. The script now takes the
margin from the phase at the unity crossing alone, wrapped so that a crossing above the real axis
reads negative. Positive feedback and a loop past -180 deg at its crossing both read a negative
margin, and the tests hold a two-integrator loop with a known answer.

## Switch Ron at ss_cold with a high input common mode

The virtual grounds follow the input common mode. At ss_cold with the common mode 0.1 V above
VDD/2 the damping switch read 1.3% of RQ, with the NMOS near cut-off and the PMOS too small. We
widened the damping switches to 260/100 um (NMOS/PMOS) and scaled the replicas to 0.70 of that, so
the share is 0.18 to 0.46% over the three common modes at ss_cold. The ac bench now runs all three
common modes at every corner.

## OTA outputs latched at VSS after a supply ramp

At the crossing ff, 1.62 V, 125 C both OTAs came up with their outputs at 20 to 30 mV and the
virtual grounds at 0.25 V, in the startup bench and in the operating point of the ac bench. With the
input pair off, the folding sources (214 uA at that corner) feed the first-stage outputs in full.
The CMFB sinks reached only 212 uA, because the CMFB tail could not steer its whole current, the
sinks left saturation and the offset current left little range. We added a latch release to jb_ota:
a 0.6 uA detector on the output common mode pulls both first-stage outputs low while the common
mode is below about one NMOS threshold. It is off in normal operation and in power-down. The
startup bench now fails unless both OTAs' output common modes end within 20 mV of VDD/2.

## Oscillation bench window and lost corner

The oscillation bench asked for the 18th OSC edge after CLK started, but the run ended first, and
the -3 dB corner from the .ac part was no longer visible after the transient, because ngspice
switches plots. We start CLK at 22 us, stop at 47 us, take both 16-period windows from 22.1 us, and keep the corner in a control variable.

At ff_hot the frequency from the output crossings read 1.281 MHz while OSC counted 1.201 MHz.
Comparator kickback put a second zero crossing 0.1 ns after a true one, so the 16 periods ended one
period early. The bench now times the output at +50 mV, where the kickback cannot cross twice.

## Limiter amplitude

The oscillation settles at 1.64 Vppd at tt, above the 1.2 Vppd stretch limit, although the OTA
outputs stay 0.48 V from the rails. The limiter's DTMOS diodes conduct exponentially, so the
amplitude falls by only about 60 mV per side for each tenfold increase in width, and the width
needed for 1.2 Vppd would add several pF to the integrating capacitor. The row stays open. Biasing
the diodes with an offset from a replica is the next step.

## Comparator leakage in power-down

With standard-Vt PMOS in the SR latch and the output buffers the comparator leaked too much at
ff_hot for its share of the power-down budget. Those PMOS devices are hvt. A block simulation of the
comparator alone at ff_hot, which is not kept in the repository, then read 5.8 nA, and the power
bench reads the whole macro.

## Bias start-up at ss_cold

A start-up leg that injected current only during the supply ramp was too slow to start the beta
multiplier at ss_cold. The leg is now level sensitive. It pulls the PMOS gate line low until a
core-on detector sees the multiplier conduct, and it is cut in power-down, so it also acts after
every PD release.

## Bias mirror ratios and model bins

The kit selects a model bin from the device's width, so mirror devices of different widths fell
into different bins and the 1:4 ratios of the bias outputs were off. Every mirror NMOS in jb_bias is
now built from the same 4 um fingers and is wider than 7 um, so all of them share one bin.
