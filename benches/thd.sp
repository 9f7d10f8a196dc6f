* jasper-biquad thd: 1 Vppd differential output at 100 kHz
.include spice/jb_network.spice
.include spice/jb_biquad.spice

.param rsource=200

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

* INPUT, 1 VPPD DIFFERENTIAL AT 100 KHZ, THE PASSBAND GAIN IS 1
vinp inp_drive 0 sin({vdd/2} 0.25 100k)
vinn inn_drive 0 sin({vdd/2} -0.25 100k)
rinp inp_drive inp {rsource}
rinn inn_drive inn {rsource}

* MACRO AND LOADS
x1 vdd 0 inp inn outp outn pd test qt clk osc jb_biquad
cload_p outp 0 2p
cload_n outn 0 2p
xosc_load osc 0 0 vdd vdd osc_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(outp) v(outn) v(vdd) i(vdd) v(x1.out1p) v(x1.out1n)

* OPERATING POINT, OUTPUT COMMON MODES AND SUPPLY CURRENT
op
let half = v(vdd) / 2
let cm1 = (v(x1.out1p) + v(x1.out1n)) / 2
let cm2 = (v(outp) + v(outn)) / 2
let op_cm_error_mv = 1e3 * max(abs(cm1 - half), abs(cm2 - half))
let op_supply_ma = -1e3 * i(vdd)
echo "op_cm_error_mv = $&op_cm_error_mv"
echo "op_supply_ma = $&op_supply_ma"

* DISTORTION
tran 10n 70u 50u 10n
linearize v(outp) v(outn)

* HARMONICS, IN THE POST SCRIPT
let differential = v(outp) - v(outn)
wrdata thd_wave.txt differential
.endc
.end
