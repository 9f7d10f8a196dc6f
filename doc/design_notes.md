# Design notes

Each note records a failure met while building the macro, its cause and the fix. Figures are from
ngspice runs with `signoff sim` on schematic netlists unless a note names the extracted OTA or CI's
run.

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

The first limiter, anti-parallel NMOS lvt DTMOS diodes from OUT1 to the virtual ground, set the
oscillation at 1.64, 1.97 and 1.20 Vppd at tt, ss_cold and ff_hot, above the 1.2 Vppd stretch
limit, and its NMOS bodies could not be drawn as simulated (an NMOS body is the substrate unless it
sits in a deep n-well that the schematic did not show). The diodes conduct exponentially, so the
amplitude fell only about 60 mV per side for each tenfold increase in width, and it followed the
lvt threshold over the corners. We recorded three attempts at the row:

| Attempt | Change | tt | ss_cold | ff_hot | Result |
|---|---|---|---|---|---|
| 1 | anti-parallel NMOS lvt DTMOS, W = 40 um | 1.64 | 1.97 | 1.20 | missed |
| 2 | PMOS lvt DTMOS, each in its own n-well | | | | not built, see below |
| 3 | common-gate PMOS and NMOS with replica thresholds | 0.724 | 0.676 | 0.734 | met |

Attempt 2 was stopped by the review of the plan: worked from single-device runs of the kit's models,
a 40 um pair has 126 uS at rest at ff_hot, far above the 8.5 uS it must cancel, so the oscillator
never starts, and the sizes that do start give no limit below 2.4 Vppd at ss_cold.

Attempt 3 puts a common-gate PMOS and NMOS lvt per side from OUT1 to the virtual ground on the same
side (W/L = 40/1 in 2 um fingers). Their gates come from replicas of the same fingers whose sources
sit at divider taps VH = 7/12 VDD and VL = 5/12 VDD. Each limiter device then carries the replica's
1 uA when OUT1 reaches its tap, whatever the threshold at the corner. The PMOS wells are at VDD, and
the divider and the copies are cut when EN is low. Attempt 3 figures are from the osc bench in
CI's run, with the extracted OTA. Outside CI it stays between 0.53 and
0.82 Vppd at the five crossings and between 0.67 and 0.73 Vppd with the input common mode 0.1 V
off at ss_cold and ff_hot (schematic OTA).

## Limiter replica drain voltage

With diode-connected replicas the knee current at tt came out 34% (L = 0.5), 21% (L = 1) and 13%
(L = 2) below the replica current. The replica saw about 0.5 V from drain to source, against 0.15 V
for the limiter at the knee, and the lvt PMOS has a strong drain-induced threshold shift. A cascode
biased from VDD/2 by a matched diode now holds the replica's drain at VDD/2, and the knee is within
6% at every corner and crossing.

## Limiter cascodes at the corners

At L = 0.5 the lvt PMOS replica needed only 0.22 V from gate to source at ff_hot, so GP came within
60 mV of VDD/2, the cascode went into triode and the knee read 11% high. At L = 1 GP sits 0.14 V
below VDD/2. With the cascode pair at L = 1 their bias node sat at 0.09 V at ss_cold and its sink
was leaving saturation, so the cascode bias devices are at L = 0.5 (0.165 V). The lowest copy
margin at any corner or crossing is 0.150 V.

## Limiter divider switch

With the switch at the VSS end, VL would rest at VDD while off, and the lvt NMOS replica would sit
across the supply at zero gate voltage. The standard-Vt switch sits between VDD/2 and VL instead,
so VH and VDD/2 rest at VDD and VL at VSS and no replica or cascode sees a voltage. At ff_hot the
whole limiter draws 4.7 nA in power-down (limiter bench).

## Bias mirror bins, corrected

The kit picks a model bin by finger width, not by total width: nfet_01v8 with W = 8, nf = 2 carries
exactly twice W = 4, nf = 1, while W = 8, nf = 1 carries 10% more. The mirror note in jb_bias now
says so, and IREF is one 4 um finger of the same device as MN1.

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

## Operating point at -40 C

At ss_cold the ac, stab and thd benches found their operating point only through ngspice's
transient fallback, and the result depended on the path: the supply current of the same circuit
read 0.94 to 1.08 mA after a transient operating point, against 1.020 mA after source stepping and
after a 200 us power-up transient. The fallback runs only 10 us from a supply step, and the circuit
has not settled by then. We traced the two homotopies that failed before it:

- Source stepping stalled at 42.8% of the supply (0.69 V). Below that the beta multiplier sat in a
  half-on state, held by a weak start-up injector (MINJ, 1/1 um), and that state ends in a fold
  where the multiplier snaps on.
- gmin stepping stalled near 1.4e-7 S, where the added conductance outweighs the OTA's 0.6 uA
  latch-release detector and the latched state of the OTA returns.

Nodes set only by leakage (the limiter's internal node with the limiter off, the stack nodes of
the comparator's NAND3 and of the clock gate, the StrongARM's tail) sat at different voltages after
each method but did not move the analog operating point.

We made the injector 16 times stronger (8/0.5 um in two fingers), so the multiplier has no half-on
state and source stepping runs through. Every small-signal bench now converges by gmin stepping
(tt, ff_hot) or source stepping (ss_cold), never by the transient fallback, and each prints its
operating point's output common mode and supply current as own rows. This holds in `signoff sim`
runs of ac, stab, noise and thd at tt, ss_cold and ff_hot, in CI's run and at the five crossings,
all with the extracted OTA.

## Start-up row read zero

The startup row read 0 us at every corner, because the bias started during the 20 us supply ramp
and the current was settled by the ramp's end. The startup bench now powers a second macro with a
1 us ramp, and the row reads its settling time too (0.10 us at tt, 0.29 us at ss_cold, 0.06 us at
ff_hot in CI's run, schematic leaves with the extracted OTA).

## Period counting at the output

A 0.5 mV kickback bump from the comparator sat on a falling slope exactly at the +50 mV level at
which the oscillation bench timed the output, and was counted as a rising crossing. The bench now
writes the waveform and a post script counts rising edges with hysteresis: an edge counts only
after the output has been below -25 mV, and it is timed at its last upward pass through zero. The
same script counts OSC's edges as a counter would and compares them with the output's periods over
the same window (row osc_edge_error).

## Layout of the OTA

- The INP and INN labels first sat at heights that their metal3 columns did not reach. LVS then
  reported a gate missing on port INP and an unmatched net, which reads like a wiring fault. Each
  label now sits on the column it names.
- Magic's rules flagged a 0.26 um via1 on a 0.23 um source/drain stripe (metal1 widened there),
  rail tracks ending short of the via at the guard ring, li overlap of the ring's corner contacts,
  the resistor array's ring 0.435 um from the heads (0.48 um needed) and a first ground tab for
  CS that missed its plate.
- The averaging resistors are drawn as ten 40 um segments each. Every segment adds a head
  resistance, so the drawn strings simulate about 3% above one 400 um device. LVS does not compare
  resistor bodies. The 3% moves only the CMFB's sense divider, whose two halves stay equal.

## Transient benches with the extracted OTA

Magic's extraction has one transistor per finger, 301 in the OTA against 49 in the schematic. With
it, 4 us of the power bench took 250 s against 31 s with the schematic OTA, which would have put the
power bench near 30 minutes a corner. layout/merge_fingers.py merges fingers that share model,
length, finger width and nets into one device with nf fingers and the summed width and junction
areas, as the schematic draws them, and keeps every extracted capacitor. The same 4 us then take
48 s, and the ac bench at tt gives the same -3 dB corner to 1 Hz with either netlist. signoff
simulates the merged netlist as the project's own extraction.

The first merge added every finger's ad and pd to the group's drain as Magic wrote them. Magic
writes the terminals of each finger in turn, so half the fingers of every multi-finger device came
with drain and source the other way round. Where a device's drain and source junctions differ (the
input pair, the folding cascodes and the NMOS cascodes), source junctions landed on the drain net
(xp and xn +17.9%, tail +7.0%, fp and fn -5.4%, sp and sn -9.3% of junction area). The merge now swaps such a finger's junctions before summing them, and it
fails unless every net keeps the junction area and perimeter that Magic's netlist gives it. The
phase margins at tt moved by 0.03 deg or less.

## Runt on OSC

A mismatch sample at tt put a 1 ns runt on OSC one CLK cycle before a true falling transition. The
comparator now retimes the SR latch's output with a master-slave flip-flop on the CLK falling edge,
cleared by EN, so the StrongARM and the latch have the whole 10 ns high phase to settle (a decision
0.1 uV from the offset settles in 1.4 ns at ss_cold). The comparator bench ramps the input through
the offset at 1 uV a sample and counts OSC transitions beyond the expected one.

While building that bench we found that ngspice itself can make such runts. With a time step longer
than the latch's regeneration time constant (about 20 ps at tt, 60 ps at ss_cold, 15 ps at ff_hot)
the trapezoidal rule flips decisions within +-1 mV of the offset. The old comparator read
osc_runts = 4 at tt with the default step and 0 at all three corners with 10 ps steps, so the runt
of the review was most likely numerical. The bench holds the step near 10 ps for 2 ns after each
rising edge. The oscillation bench keeps its 5 ns limit, because the output moves about 100 mV per
clock cycle at a zero crossing, far beyond that +-1 mV.

## Retiming stage feeding back into the decision

Clocked straight from CLK_CMP, the flip-flop's data-dependent load moved the clock edge, and in one
mismatch sample the threshold shifted 15 uV with OSC, giving hysteresis and chatter. With the master
gate driven straight from q, decisions alternated at the threshold at ff_hot (about 1 uV). Three
inverters on the clock and two on the data now isolate the flip-flop.

## Planted comparator fault

The obvious slip, the output buffer fed from the SR latch and not from the flip-flop, is not caught
by the comparator bench: with the 10 ps steps the old path gives no runt either. The first planted
fault was the master gate taken straight from q, which the bench caught at ff_hot alone, by one
full-swing pulse of one CLK period. With the runt row as it now stands that fault fails no row (see
the next note). Its patch stays in tests/faults as a miss listed in signoff/pending, without a
fault entry. The planted fault is now the output buffer fed from setb, the
SR latch's set input, in place of the slave node. OSC then pulses in every CLK cycle whose decision
is high, and osc_runts reads 97, 85 and 77 at tt, ss_cold and ff_hot.

## Non-monotonic decisions at the offset

At seeds 101 and 4242 (16 samples each at tt, outside CI) one sample in each read osc_runts 4 and 2.
Neither was a runt. OSC made clean full-swing pulses of one or two CLK periods, because the decision
went high, low and high again as the input stepped by 1 uV within about 2 uV of the offset. The
draws have moved since, most likely because the bench instantiates jb_control, which gained the
setting 2 logic, ahead of the comparator. With the old row the same runs now read 2 and 4 in two
samples at seed 101, nothing at seed 4242, and 2, 2, 2 and 4 in four samples at the project's own
seed. The row was wrong, not the comparator. The oscillation moves 31 mV per CLK cycle at its
slowest zero crossing, and the comparator's own noise is near 100 uV at least, so no counter can see
a band of a few microvolts.

- osc_runts now counts only what a counter can miscount: pulses more than 0.5 ns shorter than a
  CLK period, excursions that leave a rail band and return without reaching the other, and extra
  crossings of VDD/2 within one transition. The rising and falling delays of OSC differ by 0.007 to
  0.044 ns at the three corners. The bench writes CLK_CMP beside OSC, so the period comes from the
  same run.
- The span of input over which OSC transitions more than once is its own figure (osc_band_uv) with
  its own rows, at most 7 uV. The bound is a tenth of the smaller of the comparator's noise floor
  and the oscillation's step per CLK cycle, both least at ss_cold.
- The dropped fault gives a 2 uV band at ff_hot, the same as good samples at two seeds, so no sound
  bound can catch it.

The noise floor comes from the comparator_noise bench. A StrongARM integrates its pair's noise
current on the drain and output nodes until the latch takes over, so the input-referred variance is
4kT gamma / (gm T). With gm T = (gm/ID) C dV, where C is the capacitance of both nodes of a side and
dV < VDD their fall before regeneration, shot noise and the weak-inversion limit gm/ID = 1/UT give a
floor of sqrt(kT/C) sqrt(2 UT/VDD). The bench reads C from each node's admittance at 1 MHz in the
reset state. For comparison it also gives the estimate at the pair's gm/ID as CLK rises, with the
drain and output nodes held at VDD. These are estimates, because ngspice's devices are silent in a
transient and a clocked circuit has no .noise.

| Corner | C (fF) | gm/ID (1/V) | estimate (uV) | floor (uV) |
|---|---|---|---|---|
| tt | 12.36 | 5.88 | 291 | 98.1 |
| ss_cold | 12.78 | 9.60 | 208 | 79.0 |
| ff_hot | 12.98 | 4.07 | 374 | 121.1 |

The floor is lowest cold at the high supply. At the fast_cold crossing outside CI (`signoff sim
sweeps/crossings.toml comparator_noise`) it reads 75.0 uV, and 7 uV still lies below a tenth of it.

The step comes from the osc and qratio benches at ss_cold, the slowest corner, with jb_ota
extracted. Their waveforms were read once outside the benches, as the slope of the differential
output over 20 ns about each zero crossing after settling. Setting 1 read at least 32.9 mV over 36
crossings (0.676 Vppd, 0.784 MHz) and setting 2 at least 31.1 mV over 37 (1.013 Vppd, 0.540 MHz).
A band below a tenth of that holds at most one sample of any zero crossing.

## Period count with the smaller oscillation

At 0.7 Vppd the slope at +50 mV, where the milestone 1 bench timed the output, is a third of what it
was, and a kickback bump on a falling slope re-crossed the level. Before the counting moved to the
hysteresis script the bench read osc_error +4.71% at ss_cold, +5.17% at the fast crossing with the
passives high, and +4.91% and +4.67% in two of 16 mismatch samples, where the OSC count gave
-1.8, -1.5, -1.6 and -1.8%.

## Decisions that the simulator made

Runs of the mismatch benches at two seeds outside CI (7 and 11, 16 samples each at tt, with the
extracted OTA) found two failures that came from the simulator and not from the circuit:

- In the comparator bench at seed 7, one sample decided back and forth about 10 uV from its offset
  on the falling ramp (osc_runts = 2). The same deck at reltol = 1e-5 gives 0. The ramp resolves
  microvolts, and the default reltol of 1e-3 allows errors of about a millivolt on nodes near 1 V,
  so the comparator bench now runs at 1e-5.
- In the oscillation bench at seed 11, one sample put an extra edge on OSC (osc_edge_error = 1):
  a decision with the input 5 mV past the threshold went the wrong way, one cycle after a correct
  one. OSC itself rang by +-0.1 V between time points, the trapezoidal rule's ringing. The same
  deck with Gear integration gives no extra edge, the same frequency to 0.002% and the same
  amplitude, so the oscillation bench now uses Gear.

## Model bench at ss_cold

The model bench's own decks first stopped at ss_cold with "Fatal: Pclm is not positive" on a bias
mirror device, a BSIM parameter check that signoff's runs skip. The bench now writes the same
settings as signoff's own runs (`set ng_nomodcheck` among them) into the .spiceinit of its folder.
The integrating capacitors are four MIM units in parallel, so the bench's reader of the network's
strings takes units in parallel as well as in series.

## OTA fit at the fast and hot crossing

At the crossing ff, 1.98 V, 125 C with the passives high, the model bench stopped because the
two-pole fit of the OTA missed the sweep by 0.052 in log gain or phase (limit 0.05). The miss sat
at 30 MHz, a third of unity gain, where the Miller zero leads the phase by a few degrees, which a
two-pole gain can't follow. The fit now stops at a tenth of unity gain, still about ten times the
filter's corner. The fitted GBW moved by 0.3% and model_fosc by at most 0.003 points at tt,
ss_cold and ff_hot, and the bench then met model_fosc at all five crossings (-0.45 to -0.05%).

## Study frequencies

The study's -3 dB corner first used 1/sqrt(2) and sat 0.12% above the compiled model's in ngspice,
which measures at exactly 3 dB down like the ac bench. The study now uses 3 dB. The limiter's
current pulses lower the oscillation by 0.01 to 0.35% below the frequency at which its fundamental
alone holds the poles on the axis, so the study corrects the linear frequency from time
integrations of the model's equations on a grid, which agree with full integrations within
0.003%. In plain ngspice the model's transient stopped with a time step too small at the input
kick with abstol = 1e-15 at the ss_cold parameters, because the comparator output is steep.
abstol = 1e-12 gives the same frequency within 1 ppm.

## Counter ports through d_cosim

Icarus through d_cosim silently dropped the upper bits of a 36-bit port, so the counter in the
first bench never started. The bench's wrapper (logic/obt_counter_cosim.sv) now has ports of 32
bits or fewer: the controls, each limit and the count apart.

## Reset test and a counting fault

The reset test first checked the count of its whole test exactly, so a counting fault made the
reset test abort before it reported, instead of showing up in the logic bench's failures. It now
only requires that the test finishes, and the counts are the logic bench's to judge.

## Model comparator at TEST

The model's comparator chatters for about 0.2 us as TEST rises, because the output is near zero
then and the comparator is a continuous function of it. The counter's 2500-cycle holdoff covers
it, and the logic bench's chatter case covers a worse one.

## Counter against the transistors, run time

The counter in d_cosim reading the transistor macro from start to done simulates 120 to 135 us with
CLK at 50 MHz. 8 us of it took 139 s at tt (17 s of CPU per simulated us), so a whole run takes
about 35 to 40 minutes. Runs of 6 us of the same deck outside CI gave 63 s for the macro alone with
CLK running, 129 s with the counter in d_cosim, 108 s with the counter's clock from a digital
source at the CLK source's edges, and 98 s with the trapezoidal rule, which the oscillation bench
left for Gear. None comes near the factor of 3.5 that 12 minutes needs, and even the macro alone
over 64 periods at ss_cold (82 us) takes about 14 minutes. The run is therefore a make target
outside CI (`make -j3 counter_runs`), and its results are recorded in the design review.

## Second limiter on a shared reference

The first hard-wired run of setting 2 at tt oscillated from rail to rail at 0.30 MHz. The second
limiter took its IREF from the same bias output as the first, and a disabled jb_limiter pulls its
IREF pin to VDD through its enable switch, so the first limiter, off in setting 2, shut the second
one's replicas down. jb_bias now has a second 4 um finger of the beta multiplier's NMOS for IREF2,
and each limiter has its own reference. A disabled limiter still sinks its 2.5 uA from VDD, so filter
mode draws 2.5 uA more than before.

## Harmonics of the second limiter

In setting 2 the resonator is loaded by the damping at VG1 to a Q of only 1.4, and the frequency
shift from the limiter's current harmonics goes as the inverse square of that Q. In behavioural
runs of the model's equations with the fitted parameters, a limiter wired straight from OUT2 to VG2
moved the count ratio 3.7% above the linear 1.429 at tt and spread it over 1.462 to 1.495 between
ss_cold and ff_hot, as much as a 2.5% error of RQ. A series string RL of five units (R/2) at each
output caps the limiter's slope at 100 uS, so it conducts over a wider part of the cycle with
smaller harmonics. The shift is then +1.7% and the spread 1.446 to 1.459, for an amplitude of 0.9
to 1.2 Vppd at OUT2, well inside both OTAs' swing. The transistors at tt read 1.4434 (qratio bench).

## Resistor unit over temperature

The count-limit study first took the unit's R(T) from the kit's coefficients (R(-40)/R(27) = 0.981
and R(125)/R(27) = 1.062 for a unit of W = 2 um, L = 11.1 um, with the heads' tc1 = -4.3e-4 and
tc2 = 12e-6). Those coefficients belong to the model files under libs.tech/ngspice. signoff
simulates the kit's continuous models under libs.tech/combined, in which the body has tc1 =
0.514e-3 and tc2 = 1.22e-6 (tnom 30 C) and the heads have no temperature coefficient at all. The
resistor_unit bench (`signoff sim sweeps/study.toml resistor_unit --at temp=-40,27,125`) reads
0.9738 and 1.0565 for the old unit and 0.9731 and 1.0579 for the unit of W = 2.85 um, L = 16.32 um,
and the same to 1.3e-4 at the sheet resistance corners. The study now takes its map from that
bench.

## Poly width follows the transistor corner

The first rebuild of the ss_cold corner from the process runs at 27 C and the drift at tt read the
network's resistors 0.51% above the model bench's fit at ss_cold, and ff_hot 0.46% below. In the
kit's continuous models the poly width moves with the transistors' corner (sw_polycd +5.5 nm at ss
and -5.5 nm at ff), so at 27 C the 2 um strings read -0.54% at ss and +0.55% at ff against tt.
The study now moves each resistor with x_fet by its change between the process runs, and the
rebuilt -3 dB corners of ss_cold and ff_hot agree with the transistors' within 0.15%.

## OTA's second pole at its bound

The two-pole fit of each OTA put the second pole at its upper bound of 10^4 times unity gain at tt
and ss_cold, where the measured phase up to a tenth of unity gain runs ahead of one pole by up to
0.16 deg (the Miller zero), which no pole can follow; at ff_hot it fitted 2.35 GHz. The fit is now
one pole (A0 and GBW), fp2 is held at 1 THz, and the bench prints the phase that one pole leaves
out at 1 MHz: +0.006, +0.018 and -0.024 deg at tt, ss_cold and ff_hot. model_fosc moved by at most
0.001 points.

## Unknown outputs in the exact-count bench

The first exact-count bench counted an unknown output in every cycle, though each bit printed as 0
or 1. Once `$value$plusargs` has run, Icarus 13 can answer 1 to `$isunknown` of a concatenation of
known bits, which a module of a few lines shows. The bench reads its limits and count as plusargs,
so it finds an unknown bit by the reduction `^{...} === 1'bx` instead. The reset test reads no
plusargs and keeps `$isunknown`.

## MIM overlap in the extraction

The OTA's extraction put 87.4 fF between the plates of each 32 x 32 um Miller capacitor, 4% of Cc,
on top of the MIM device itself, and 95.6 fF from SENSE to VSS, of which 75.6 fF lie under CS. It
is metal4 over metal3 at the kit's 84.03 aF/um2 over the whole plate. In the kit's Magic technology
the plate's layer sits on a plane ordered after metal5, and Magic takes only layers on the planes
between two metals as a shield, so the top plate never screens metal3 from metal4. A 32 x 32 um MIM
drawn alone reads 87.3 fF between its plates with the kit's file and 3.4 fF with the plate's plane
moved between metal3 and metal4 in a copy of it.

We do not edit the kit. After extraction, layout/mim_overlap.py takes each plate's area times the
kit's coefficient off the capacitor between the MIM's nets, and the benches of both configurations
simulate that netlist. A Magic extraction of the whole OTA with the plane moved agrees with it
within 0.33 fF on every MIM and 0.17 fF elsewhere. Without the overlap, ota_pm at tt fell from 78.60
to 77.19 deg and cmfb_pm from 61.36 to 60.21 deg, because the compensation lost 4% of Cc.

## Fold cascode headroom

At ff_hot the NMOS fold cascodes had 0.196 V from drain to source against a Vdsat of 0.195 V. The
diode XMNC (W/L = 1/3 um at the 10 uA cascode bias) sets NC, and its overdrive grows with the
bias current and the temperature, so NC went from 1.016 V at ss_cold to 1.278 V at ff_hot, while
the drain (the second stage's gate) fell to 0.653 V. A wider diode lowers NC most where its
overdrive is largest. Runs of the stab deck with the schematic OTA gave these margins (VDS minus
Vdsat):

| XMNC W (um) | cascode, ff_hot (mV) | sink, ss_cold (mV) |
|---|---|---|
| 1.00 | 2 | 83 |
| 1.10 | 38 | 64 |
| 1.15 | 54 | 55 |
| 1.20 | 69 | 47 |
| 1.40 | 121 | 18 |

We took 1.15 um, where the two worst margins are equal. A replica bias that tracked the sink's
Vdsat would keep more at both ends, at the cost of a new branch in the cell. The own row
fold_cascode_headroom holds the cascodes' drain-source voltage in the extracted OTA to 0.20 V, the
largest Vdsat over the corners, because Vdsat itself can be probed only in the schematic. The
output common mode at the stab bench's operating point moved from 9.4 to 10.7 mV off VDD/2 at tt,
and the OTA's DC gain from 83.1 to 82.5 dB. At the crossing ff, 1.62 V, 125 C the ac bench's
operating point now sits 20.9 to 22.1 mV off VDD/2 over the three input common modes, against
20.1 mV before, which stays on the pending list with the CMFB's systematic offset.

## Resistor widths in the OTA

The nulling resistors are now 1.41 um wide, a width that the kit characterises, and 3.27 um long
for the same 1013 Ohm at tt. Magic extracts a 1.41 um body as the kit's own 1.41 um device, whose
model holds the voltage coefficient that the generic one lacks. The heads keep their contact cuts
0.2 um in from the edge, or Magic's cut array reaches the edge of the metal1 and fails met1.5.

The averaging resistors stay 1 um wide. For the same 127 kOhm each, twenty 1.41 um segments under
CS need twice the area, and the array would grow into the core and the compensation resistors,
so the change waits for a new floorplan of the cell.

## Extraction of the OTA and its own netlist

signoff/ota.toml names the merged netlist as the OTA's extraction, so that ota_gain simulates the
same netlist as the macro's benches. signoff extract checks that netlist before it writes the raw
one, and refused a stale one after a layout change, so the Makefile runs it with
`-D own_extraction=`, which leaves the raw extraction alone.

## Stable or latched common-mode loop

OTA2's common-mode return ratio starts near -127 at DC, because it has an open-loop pole in the
right half plane near 11 kHz, and it is stable because its Nyquist plot circles -1 once
counter-clockwise. The margin that the stab bench reads at the unity crossing would be the same
for a latched loop whose plot circles the other way, so the margin alone proves nothing here. We
added a closed-loop test instead of an encirclement count, which would need the number of
open-loop right-half-plane poles as well: the stab deck kicks each sense node from the operating
point and the post script reads how much of the output common mode's excursion is left at the end.
The transient adds about 3 s to a run of the deck.

With the wider cascode diode the stab deck reaches its operating point at tt by source stepping
where gmin stepping used to finish, and never by the transient fallback; the operating point rows
read the same supply current as before.

## Model bench after the QT pin

After QT was added to jb_biquad, CI's run failed: the model bench's transistor decks still
instantiated the macro with its old ports, so ngspice stopped on "too few parameters", every model
row was unmeasured, and the planted fault damping_switch_standard_vt could not be judged. The bench
had not been run since the pin change. Its decks now drive QT, and the model has a QT pin of its
own (tied low in the logic bench and in the study's tests).

## Model of setting 2: the limiters' lag

The first model of setting 2 fitted the second limiter's DC I-V, like the first one's. Against the
transistors (model bench at tt, ss_cold, ff_hot) it read setting 2's frequency 0.98, 1.03 and 1.01 %
low and its swing about 2 % low, so the count ratio missed model_ratio's +-0.5 % by reading 0.715,
0.627 and 0.796 % high. Setting 1 read within 0.27 %.

- Cause: the limiter's current lags its drive as it turns on. A sine of 0.28 V at 0.7 MHz on one
  side, with the virtual ground held, gives a fundamental current 0.046 rad behind the drive, a
  one-pole lag of about 10 ns, where the small-signal phase in conduction gives 2 to 3 ns. Setting 2
  runs at a loaded Q near 1.4, where the phase of the limiter's current moves the frequency several
  times more than in setting 1. In the model, a 10 ns lag on the second limiter alone raised setting
  2's frequency 1.2 % and its swing 1.6 %, the direction of the miss; the virtual-ground
  capacitance, RL and the OTAs' GBW each moved it by less than 0.2 % for a 10 to 30 % change.
- Fix: each limiter's current passes through one pole in the model (lim_tau, lim2_tau). The model
  bench runs the model once without them, then drives each limiter block with a sine at that run's
  frequency and OTA swing (the second through RL) and fits the pole to the fundamental's phase,
  then runs the model again.
- Result: model_ratio 0.360, 0.390 and 0.267 % at tt, ss_cold and ff_hot, with lags of 6.0, 7.0 and
  5.6 ns on the second limiter and 5.5 to 9.1 ns on the first; setting 1 now reads within 0.13 %.

## Setting 1's window in the qratio bench

At ss, 1.62 V, 125 C with the passives high, outside CI, the qratio bench gave no figure: setting 1
settled 18.3 us after TEST, at 0.72 MHz, which left 15 of its 16 periods before QT rose at 42 us.
The limiter's conductance at rest is highest at the hot crossings, so setting 1 grows slowest
there. QT now rises at 48 us and the run stops at 90 us, which adds about a second to a run; at
that crossing q_ratio reads 1.4366, and at tt 1.4459 as before.

## Study equations and the limiter's lag

The study evaluates its parts from the model's own equations in numpy (study/twin.py), and a test
holds them to the compiled model within 2e-4 in fosc. With the lag on the model's limiters, the
study's equations without it would have drifted from the model by up to 0.35 % in setting 1. The
study now puts the first limiter's conductance behind the same pole, in its linear oscillation
condition (g / (1 + s tau), which for small tau acts as -g tau across C1) and in its time
integration, and reads lim_tau from the model bench's fits. The inputs were made again (`make
study_inputs`) on the network as built, and the limits moved from 2607..4053 to 2593..4067.

## Power bench past its time-out

In CI's run at 2a03049 the power bench ran past its 20-minute time-out at every corner, so wake,
ipd, iactive, wake_common_mode and wake_current gave no value. The bench had grown a third macro,
held in power-down with TEST and QT high, and with CLK running at 50 MHz over 30 us on a machine
loaded by the other benches it no longer finished. Alone at tt the two-macro bench takes about
10 minutes. The held macro now runs in its own short bench, power_hold (10 us, about a minute a
corner), with its own row ipd_test_held at the specification's ipd bound, and the power bench is
back to the two macros of its own rows.

## Unknown outputs in the reset test

With the outputs of both settings (39 bits of qt, flags and counts) the reset test counted an
unknown output at every check after release, though each bit printed as 0 or 1, the same answer
of Icarus 13's `$isunknown` that the exact-count bench had met, here without any plusargs. The
reset test now also finds an unknown bit by the reduction `^{...} === 1'bx`.

## Logic bench run time with both settings

Once the counter ran both settings, each case of the model took about 50 s, so the bench would
have taken six to eight minutes on two workers. The analog CLK source and the count bits, which
toggle every cycle through their DAC bridges, set about 30 time points a CLK cycle, 650,000 over a
case, where the model alone needs a few. The bench now takes CLK from a digital source, which the
model (with no CLK pin) does not see, and each count bit reaches its bridge through an AND with
done. A case takes about 7 s and reads the same counts to the cycle (3296 and 4783 for the good
part with and without the change), and the whole bench about a minute. The bench of the counter
against the transistors keeps its analog CLK, which the comparator needs, and gets the gated
count bits.

## Setting 2's window in the model bench

The model bench counted setting 2 from 20 us after QT (42 us) to 84 us, which left 11 rising edges,
the least it accepts, about 10 % above the periods at the slowest setting 2 seen (0.504 MHz at ss,
1.62 V, 125 C with the passives high). A good part whose Q is 10 % low from RQ runs setting 2 near
0.39 MHz and would have given no figure. QT now rises at 48 us, as in the qratio bench, setting 2
is counted from 58 us and the run stops at 96 us: 19 periods at 0.504 MHz and 14 at 0.39 MHz.
Setting 2 settles within 4.5 us of QT on the transistors (q_settle), so 10 us is enough. The runs at
6acb569 read model_ratio 0.363, 0.386 and 0.273 % and model_fosc2 -0.266, -0.423 and -0.140 % at tt,
ss_cold and ff_hot, within 0.01 points of the old window.

## The study's twin with R1 open in test mode

Since R1 opens in both test settings, the compiled model's setting 1 no longer sees R1 at VG1, but
the study's twin (study/twin.py) still integrates the test mode with R1 held at the input common
mode. Its fosc now reads about 0.1 % below the compiled model (0.12 % at tt, 0.11 % at
ss_nominal), past the 2e-4 that tests/test_study_model.py allows, so its five cases fail.
The twin's test-mode equations must drop R1 (g1) in both settings, as the model does. The study's
own branch does so (at 3026370), and this branch keeps the five failing cases until it merges.

## Fault campaign on the model

The campaign (study/faults.md) runs 80 faults in copies of the model fitted at tt. Of the 22 faults
in filter elements that break the -3 dB or Q window, setting 1 alone catches 10 and both settings
20. Three faults that break a window pass both settings:
- R1's input switch stuck open leaves the filter without a signal, and R1 shorted on one side moves
  Q to 0.623. Test mode opens R1 in both settings, so neither count sees the input path.
- RY's switch stuck closed puts the crossed RY in filter mode, so Q reads 1.48 and the corner
  1.378 MHz. RY meets RQ behind the damping switch, which setting 1 opens, and setting 2 closes
  it anyway, so both counts read as a good part's.

A gain check in filter mode at the tester, one point near f0, would catch all three (the passband
gain reads no signal, +12.8 dB and a peak of Q 1.48), but it is not part of the test as built, and
signoff/pending lists the misses. SX2 stuck closed runs away in setting 1 and breaks both windows,
but the model has no rails, so the campaign gives it no verdict.

The campaign was first judged with the ratio limits of tests/cases/ratio_limits.txt (5816 to 6062,
the q_ratio row's window), before the study wrote its own. The committed report takes the study's
limits (2583 to 4038, 5617 to 6811): the coverage of window-breaking faults stays 10 and 20 of 22,
while 20 faults in filter elements that keep both windows pass instead of 10, and 8 faults in
test-only elements fail a good filter instead of 11.

Three faults rerun on the transistors at tt (RQ's P string open at one unit, R3 x 0.8 and C1 x 1.2)
give the same verdict as the model, with the count ratio within 0.4 % for R3 and C1 and the
-3 dB corner within 0.5 %. With RQ open the model's ratio reads 1.085 against 1.132, because
setting 2 then swings past the rails (3.4 Vppd on the transistors), where the model does not clip.


## The stab bench after the network gained EN

R1's switches at VG1 take EN and EN_B, so jb_network gained two ports. Every bench that includes
jb_biquad followed, but the stab bench instances the network by hand to break the loops at the OTA
outputs, and it kept the old port list. ngspice stopped on "too few parameters" and every stab row
read no value at every corner. The deck now passes en and en_b, and tests/test_deck_ports.py holds
every instance of our own subcircuits in the benches and spice levels to the subcircuit's port
count (design review, case R26).

## The input-move bench at the slow hot crossing

The first input_move deck read setting 1 from 12 us after TEST, which holds at the CI corners. At
ss, 1.62 V, 125 C the oscillation grows at 3.7 us per e-fold and settles within 1 % only 17.5 us
after TEST, so the crossing run stopped on "the amplitude moves". The bench now reads setting 1
from 20 us after TEST, and its later segments moved out to keep 18 us windows (case R29).

## The old kick with R1 open

The benches kicked the oscillator with a 10 mV differential input step as TEST rose. With R1 open
in test mode that step never reaches the integrators, and the exactly symmetric netlist had nothing
to grow from. The benches and the model decks now hold the 10 mV from the start, so the filter
carries a differential state when TEST rises. Four mismatch samples with the input held at
exactly VDD/2 started from their own offsets and settled 10.5 to 12.6 us after TEST at tt.

## The qscreen bench's time-out

The Q screen's transistor runs began as one deck: setting 2 from rest with CLK running for 34 us,
then fourteen segments with the network's elements altered, 430 us in all. On a machine where the
spec check took twice as long as before, that run at tt and ss_cold had not finished after its 25
minutes, and its 11 rows read no value. CLK costs most of the time, because each of its edges at
50 MHz sets the comparator deciding and the step shrinks with it. Beside seven other runs on the
same machine, 16 us of setting 2 took 31 s of analysis with CLK held low, and 2 us more with CLK
running took 105 s (ngspice's own count: 3,247 time points against 10,527). A first split kept
the 16 counted periods in one deck with CLK from 16 us, and that deck also ran past 25 minutes at
tt and ss_cold there.

The runs are now four decks that run side by side, and their rows come first among the project's
own, so that they start early:
- qscreen and qscreen_later start setting 2 from rest and read 8 periods each at OSC, with CLK from
  22 us and from 44 us, so that 16 periods are read in all. Each stops once OSC has risen 11 times.
- qscreen_raised and qscreen_lowered move the elements up and down in Q with CLK held low, each
  against its own nominal pair of settings.

At the three corners qscreen and qscreen_later took 13 to 20 minutes with eleven runs on the 8
cores, and qscreen_raised and qscreen_lowered 5 to 7 minutes with four to eight; every row met its
limit (signoff sim, one corner a run).

CI's run on a clean clone of 5bc1022, on a machine slower again, then stopped the osc bench at
ss_cold after its 20 minutes; osc at tt took 931 s and power 1018 to 1141 s. The osc bench's
locked rows read 16 counted periods in one run, so it can't be split in the same way, and edges of
0.5 ns in place of 0.15 ns at CLK left the cost as it was (10,949 time points against 10,527 over
2 us of CLK in setting 2). The osc and power benches now have signoff's longest time-out, 30
minutes; the time-out only stops a hung run, and no figure or limit changed.
