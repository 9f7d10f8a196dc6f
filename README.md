# jasper-biquad

jasper-biquad is a 1 MHz, second-order Butterworth, fully differential anti-alias filter macro for
SKY130. It is a Tow-Thomas active-RC biquad with two fully differential two-stage OTAs, each with its
own resistive-averaging CMFB, fed by a beta-multiplier bias. For production test the TEST pin turns
the biquad into an oscillator near its pole frequency, and a StrongARM comparator clocked by CLK
squares the oscillation, so a tester reads a period count at OSC instead of sweeping the response.
The supply range is 1.62 to 1.98 V and the junction range -40 to 125 C.

The macro is at its first milestone: every analog block and the control logic are transistors of
the kit, filtering in filter mode and oscillating in test mode. Nothing is drawn yet, so every
figure below comes from schematic netlists.

## Block diagram

```
                 R1            C1 || limiter                  C2
   INP/INN ---/\/\/---+----------||----------+        +--------||--------+
                      |     +----------+     |  R3    |     +----------+ |
                      +-----| OTA1     |-----+-/\/\/--+-----| OTA2     |-+---+--- OUTP/OUTN
                      | VG1 | CMFB     | OUT1         | VG2 | CMFB     |     |
                      |     +----------+              |     +----------+     |
                      +-- RQ (filter) or RX, crossed (test), switched at VG1 |
                      +-------------------- R2, crossed ---------------------+
                                                                             |
   bias: beta multiplier, start-up, PD -> IB1, IB2, VCM         comparator <-+
   control: PD, TEST, CLK buffers, EN, latch clock gate -> CLK_CMP -> StrongARM -> OSC
```

## Results

Each figure is from the whole macro at transistor level, simulated from schematic netlists, in the
run `signoff run signoff/biquad.toml` (CI's run) unless the table says otherwise. No layout has been
extracted, so the rows that the specification holds on the extracted layout (ota_pm, cmfb_pm) are
met on the schematic only.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, frequency counted at OSC | 0.75 to 1.30 MHz | 0.958 | | | met |
| function | 0.75 to 1.30 MHz | 0.958 | 0.771 | 1.201 | met |
| f3db, -3 dB corner | 0.75 to 1.30 MHz | 0.989 | 0.799 | 1.231 | met |
| ota_pm, worse OTA | at least 55 deg | 82.2 | 84.3 | 79.0 | met on the schematic |
| cmfb_pm, worse OTA | at least 50 deg | 63.2 | 65.0 | 60.1 | met on the schematic |
| noise, 10 kHz to 1 MHz | at most 150 uVrms | 83.4 | | | met |
| wake | at most 5 us | 0.26 | 0.46 | 0.24 | met |
| ipd, CLK running | at most 10 uA | 0.62 | 0.54 | 2.28 | met |
| iactive | at most 2.0 mA | 1.52 | | | met |
| osc_error | -5 to +5 % | -3.0 | -3.5 | -2.5 | met |
| osc_error_mismatch, 16 samples at tt | -5 to +5 % | -3.41 to -2.62 | | | met |
| thd, 1 Vppd at 100 kHz (stretch) | at most -60 dBc | -124.8 | -131.6 | -116.6 | met |
| osc_amplitude (stretch) | 0.4 to 1.2 Vppd | 1.64 | 1.97 | 1.203 | unmet, pending |
| startup | at most 5 us | 0 | 0 | 0 | met |
| model_fosc, logic and flow rows | | | | | not built, pending |

The project's own rows in signoff/biquad.toml hold what the design review asked for:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| startup_common_mode, both OTAs reach VDD/2 after the ramp | at most 20 mV | 9.5 | 11.9 | 9.6 |
| wake_common_mode, input common mode 0.1 V above and below | at most 20 mV | 9.5 | 11.9 | 9.6 |
| wake_current, input common mode 0.1 V above and below | at least 0.5 mA | 1.52 | 1.02 | 2.34 |
| osc_idle, OSC before TEST rises with CLK running | at most 0.2 V | 0.0 | 0.0 | 0.0 |

The THD figures are far below what the OTAs' loop gain alone would suggest. We have not checked how
much of that comes from the simulator's tolerances, so they say only that the distortion is well
under the limit. The operating points of the ac, stab, noise and thd benches need gmin or source
stepping, and at some corners ngspice's transient fallback, which signoff reports as a note. This is
not resolved yet.

The crossings outside CI (`make crossings`, schematic) are recorded in the design review. At four of
them the -3 dB corner leaves the window, as the plan expected from the spread of the passives, and
signoff/pending lists them.

A whole `.ci/run` on a clean clone, with the planted fault and the 16 mismatch samples, took 16 minutes
of wall time on 8 cores (108 CPU minutes).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | differential input, common mode VDD/2 +- 0.1 V from the driving stage |
| OUTP, OUTN | analog out | low-pass output, common mode VDD/2, 2 pF each side |
| PD | digital in | power-down, active high |
| TEST | digital in | oscillation test mode, active high |
| CLK | digital in | 50 MHz comparator clock |
| OSC | digital out | squared oscillation, changes after a CLK rising edge, low outside test mode |

## Modes

| PD | TEST | Mode | RQ | RX | Limiter | Comparator |
|---|---|---|---|---|---|---|
| 1 | 0 | power-down | on | off | off | cleared, OSC low |
| 1 | 1 | power-down | off | on | off | cleared, OSC low |
| 0 | 0 | filter | on | off | off | cleared, OSC low |
| 0 | 1 | test | off | on | on | clocked by CLK |

RQ and RX follow TEST alone, so the network keeps a DC path to the input in power-down and rests
at the input common mode. The comparator's clock is gated by a latch, so TEST and PD never cut a
clock pulse short.

## Cells

| Cell | Source | Ports |
|---|---|---|
| jb_ota | xschem/jb_ota.sch | VDD VSS INP INN OUTP OUTN VCM IB PD PD_B SENSE SENSE_IN |
| jb_bias | xschem/jb_bias.sch | VDD VSS PD PD_B IB1 IB2 VCM |
| jb_testsw | xschem/jb_testsw.sch | VDD VSS TEST TEST_B VG1P VG1N VG2P VG2N and the branch ends |
| jb_limiter | xschem/jb_limiter.sch | VDD VSS OUTP OUTN VGP VGN EN EN_B |
| jb_comparator | xschem/jb_comparator.sch | VDD VSS INP INN CLK EN OUT |
| jb_control | xschem/jb_control.sch | VDD VSS PD TEST CLK PD_I PD_B TEST_I TEST_B EN EN_B CLK_CMP |
| jb_network | spice/jb_network.spice | resistors, capacitors, switches, limiter and wire loads |
| jb_biquad | spice/jb_biquad.spice | VDD VSS INP INN OUTP OUTN PD TEST CLK OSC |

SENSE is the OTA's output common mode from the averaging resistors and SENSE_IN is the CMFB
amplifier's input. The top level ties them together, and the stab bench opens the loop there.

## Commands

| Command | What it does |
|---|---|
| `make typical` | netlists the leaves, runs every bench at tt and prints the result table |
| `make test` | as CI: pytest of the measurement scripts, then `signoff run signoff/biquad.toml` |
| `make crossings` | ac, stab and startup at the crossings outside CI |

CI runs `.ci/run`, which installs the Python packages and runs `make test`.

## Tools

- ngspice 45, xschem and the SKY130 kit under PDK_ROOT (sky130A)
- Python 3 with numpy, scipy, pytest and matplotlib
- signoff, the project's sign-off command. A run is signed off only when its last line is
  SIGNOFF PASS. While signoff/pending lists open items the best verdict is SIGNOFF OPEN.

## Documents

- doc/design_review.rst, the review of the plan, with the run that covers each case
- doc/design_notes.md, the failures met on the way, with cause and fix
