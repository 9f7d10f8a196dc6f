* jasper-biquad input_move: both test settings with the input stepped off its nominal DC while oscillating
.include spice/jb_network.spice
.include spice/jb_biquad.spice

.param rsource=200
.param test_on=2u
.param step_on=32u
.param qt_on=52u
.param step_off=84u

* Gear integration, as in the osc bench, so that the comparator's latch does not ring.
.options method=gear

* SEGMENTS
*   from (us)  setting  input
*   2          1        nominal, 10 mV differential held at VDD/2
*   32         1        100 mV differential, common mode VDD/2 + 0.1 V
*   52         2        100 mV differential, common mode VDD/2 + 0.1 V
*   84         2        nominal

* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS, REAL EDGES BEHIND 100 OHM
* CLK is held low, as in the qratio bench, so the comparator only loads the output.
vpd pd_drive 0 0
vtest test_drive 0 pwl(0 0 {test_on} 0 {test_on+0.2n} {vdd})
vqt qt_drive 0 pwl(0 0 {qt_on} 0 {qt_on+0.2n} {vdd})
vclk clk_drive 0 0
rpd pd_drive pd 100
rtest test_drive test 100
rqt qt_drive qt 100
rclk clk_drive clk 100

* INPUT, DRIVING STAGE WITH 10 NS EDGES
vinp inp_drive 0 pwl(0 {vdd/2+5m} {step_on} {vdd/2+5m} {step_on+10n} {vdd/2+0.15}
+ {step_off} {vdd/2+0.15} {step_off+10n} {vdd/2+5m})
vinn inn_drive 0 pwl(0 {vdd/2-5m} {step_on} {vdd/2-5m} {step_on+10n} {vdd/2+0.05}
+ {step_off} {vdd/2+0.05} {step_off+10n} {vdd/2-5m})
rinp inp_drive inp {rsource}
rinn inn_drive inn {rsource}

* MACRO AND LOADS
x1 vdd 0 inp inn outp outn pd test qt clk osc jb_biquad
cload_p outp 0 2p
cload_n outn 0 2p
xosc_load osc 0 0 vdd vdd osc_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(test) v(qt) v(inp) v(inn) v(outp) v(outn)
tran 1n 110u 0 5n

* PERIODS OF EACH SEGMENT, IN THE POST SCRIPT
let differential = v(outp) - v(outn)
let input = v(inp) - v(inn)
wrdata input_move_wave.txt differential v(vdd) v(test) v(qt) input
.endc
.end
