* jasper-biquad qratio: setting 1 and then setting 2 at the output, for the count ratio
.include spice/jb_network.spice
.include spice/jb_biquad.spice

.param rsource=200
.param test_on=2u
.param qt_on=48u

* Gear integration, as in the osc bench, so that the comparator's latch does not ring.
.options method=gear

* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS, REAL EDGES BEHIND 100 OHM
* CLK is held low, so the comparator only loads the output and the run stays short. The osc and
* qscreen benches read OSC.
vpd pd_drive 0 0
vtest test_drive 0 pwl(0 0 {test_on} 0 {test_on+0.2n} {vdd})
vqt qt_drive 0 pwl(0 0 {qt_on} 0 {qt_on+0.2n} {vdd})
vclk clk_drive 0 0
rpd pd_drive pd 100
rtest test_drive test 100
rqt qt_drive qt 100
rclk clk_drive clk 100

* INPUT, DRIVING STAGE AT VDD/2 WITH 10 MV DIFFERENTIAL HELD
* R1 opens as TEST rises, so the input no longer reaches the oscillator. The 10 mV held in filter mode
* leaves the integrators a differential state to grow from, which the symmetric netlist would lack.
vinp inp_drive 0 {vdd/2+5m}
vinn inn_drive 0 {vdd/2-5m}
rinp inp_drive inp {rsource}
rinn inn_drive inn {rsource}

* MACRO AND LOADS
x1 vdd 0 inp inn outp outn pd test qt clk osc jb_biquad
cload_p outp 0 2p
cload_n outn 0 2p
xosc_load osc 0 0 vdd vdd osc_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(test) v(qt) v(outp) v(outn) v(x1.out1p) v(x1.out1n)
tran 1n 90u 0 5n

* PERIODS OF BOTH SETTINGS, IN THE POST SCRIPT
let differential = v(outp) - v(outn)
wrdata qratio_wave.txt differential v(vdd) v(test) v(qt)

* HEADROOM OF BOTH OTAS IN SETTING 2, BOTH SIDES
meas tran high1p max v(x1.out1p) from=50u to=90u
meas tran low1p min v(x1.out1p) from=50u to=90u
meas tran high1n max v(x1.out1n) from=50u to=90u
meas tran low1n min v(x1.out1n) from=50u to=90u
meas tran high2p max v(outp) from=50u to=90u
meas tran low2p min v(outp) from=50u to=90u
meas tran high2n max v(outn) from=50u to=90u
meas tran low2n min v(outn) from=50u to=90u
let supply = v(vdd)[length(v(vdd)) - 1]
let lowest = min(min(low1p, low1n), min(low2p, low2n))
let highest = max(max(high1p, high1n), max(high2p, high2n))
let q_rail_margin_v = min(lowest, supply - highest)
echo "q_rail_margin_v = $&q_rail_margin_v"
.endc
.end
