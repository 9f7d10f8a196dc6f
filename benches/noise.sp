* jasper-biquad noise: output noise from 10 kHz to 1 MHz in filter mode
.include spice/jb_network.spice
.include spice/jb_biquad.spice

.param rsource=200
.options sparse

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vpd pd_drive 0 0
vqt qt_drive 0 0
vtest test_drive 0 0
vclk clk_drive 0 0
rpd pd_drive pd 100
rtest test_drive test 100
rqt qt_drive qt 100
rclk clk_drive clk 100

* INPUT, DRIVING STAGE AT VDD/2, ITS NOISE LEFT OUT
vinp inp_drive 0 dc {vdd/2} ac 0.5
vinn inn_drive 0 dc {vdd/2} ac 0.5 180
rinp inp_drive inp {rsource} noisy=0
rinn inn_drive inn {rsource} noisy=0

* MACRO AND LOADS
x1 vdd 0 inp inn outp outn pd test qt clk osc jb_biquad
cload_p outp 0 2p
cload_n outn 0 2p
xosc_load osc 0 0 vdd vdd osc_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* OPERATING POINT, OUTPUT COMMON MODES AND SUPPLY CURRENT
op
let half = v(vdd) / 2
let cm1 = (v(x1.out1p) + v(x1.out1n)) / 2
let cm2 = (v(outp) + v(outn)) / 2
let op_cm_error_mv = 1e3 * max(abs(cm1 - half), abs(cm2 - half))
let op_supply_ma = -1e3 * i(vdd)
echo "op_cm_error_mv = $&op_cm_error_mv"
echo "op_supply_ma = $&op_supply_ma"

* NOISE
noise v(outp,outn) vinp dec 20 10k 1meg
setplot noise2
let noise_uvrms = onoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
