* jasper-biquad power: power-down current, wake-up and active current
.include spice/jb_network.spice
.include spice/jb_biquad.spice

.param rsource=200
.param release=10u

* SUPPLIES, ONE FOR EACH MACRO
vsupply vdd 0 {vdd}
vdd_high vdd vdd_high 0
vdd_low vdd vdd_low 0

* CONTROLS, REAL EDGES BEHIND 100 OHM
vpd pd_drive 0 pwl(0 {vdd} {release} {vdd} {release+0.2n} 0)
vqt qt_drive 0 0
vtest test_drive 0 0
vclk clk_drive 0 pulse(0 {vdd} 5n 0.15n 0.15n 9.85n 20n)
rpd pd_drive pd 100
rtest test_drive test 100
rqt qt_drive qt 100
rclk clk_drive clk 100

* INPUTS, COMMON MODE 0.1 V ABOVE AND BELOW VDD/2
* The network rests at the input common mode in power-down, so wake-up must move it to VDD/2.
vin_high in_high_drive 0 {vdd/2+0.1}
vin_low in_low_drive 0 {vdd/2-0.1}
rhigh_p in_high_drive in_high_p {rsource}
rhigh_n in_high_drive in_high_n {rsource}
rlow_p in_low_drive in_low_p {rsource}
rlow_n in_low_drive in_low_n {rsource}

* MACROS AND LOADS
xhigh vdd_high 0 in_high_p in_high_n high_outp high_outn pd test qt clk high_osc jb_biquad
xlow vdd_low 0 in_low_p in_low_n low_outp low_outn pd test qt clk low_osc jb_biquad
chigh_p high_outp 0 2p
chigh_n high_outn 0 2p
clow_p low_outp 0 2p
clow_n low_outn 0 2p
xhigh_osc_load high_osc 0 0 vdd vdd high_osc_b sky130_fd_sc_hd__inv_1
xlow_osc_load low_osc 0 0 vdd vdd low_osc_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) i(vdd_high) i(vdd_low) v(high_outp) v(high_outn) v(low_outp) v(low_outn)
tran 2n 20u

* POWER-DOWN CURRENT, CLK RUNNING
* The supply current settles within 5 us of power-down, as in the power_hold bench.
meas tran ipd_high avg i(vdd_high) from=5u to=10u
meas tran ipd_low avg i(vdd_low) from=5u to=10u
let ipd_ua = 1e6 * max(abs(ipd_high), abs(ipd_low))
echo "ipd_ua = $&ipd_ua"

* ACTIVE CURRENT
meas tran iactive_high avg i(vdd_high) from=18u to=20u
meas tran iactive_low avg i(vdd_low) from=18u to=20u
let iactive_ma = 1e3 * max(abs(iactive_high), abs(iactive_low))
let iactive_min_ma = 1e3 * min(abs(iactive_high), abs(iactive_low))
echo "iactive_ma = $&iactive_ma"
echo "iactive_min_ma = $&iactive_min_ma"

* WAKE-UP, LAST TIME EACH OUTPUT COMMON MODE LEAVES 10 MV OF ITS FINAL VALUE
let cm_high = (v(high_outp) + v(high_outn)) / 2
let cm_low = (v(low_outp) + v(low_outn)) / 2
meas tran final_high avg cm_high from=19.5u to=20u
meas tran final_low avg cm_low from=19.5u to=20u
let outside_high = abs(cm_high - final_high) - 0.01
let outside_low = abs(cm_low - final_low) - 0.01
meas tran settled_high when outside_high=0 fall=last
meas tran settled_low when outside_low=0 fall=last
let wake_us = 1e6 * (max(settled_high, settled_low) - 10u)
echo "wake_us = $&wake_us"
let half = v(vdd)[length(v(vdd)) - 1] / 2
let cm_final_error_mv = 1e3 * max(abs(final_high - half), abs(final_low - half))
echo "cm_final_error_mv = $&cm_final_error_mv"
.endc
.end
