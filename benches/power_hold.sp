* jasper-biquad power_hold: power-down current with TEST and QT high
.include spice/jb_network.spice
.include spice/jb_biquad.spice

.param rsource=200

* SUPPLY
vsupply vdd 0 {vdd}
vdd_hold vdd vdd_hold 0

* CONTROLS, REAL EDGES BEHIND 100 OHM
* Every limiter and the comparator must be off in power-down whatever TEST and QT say.
vhold hold_drive 0 {vdd}
rpd hold_drive pd 100
rtest hold_drive test 100
rqt hold_drive qt 100
vclk clk_drive 0 pulse(0 {vdd} 5n 0.15n 0.15n 9.85n 20n)
rclk clk_drive clk 100

* INPUT AT VDD/2
vin_mid in_mid_drive 0 {vdd/2}
rmid_p in_mid_drive in_mid_p {rsource}
rmid_n in_mid_drive in_mid_n {rsource}

* MACRO AND LOADS
xhold vdd_hold 0 in_mid_p in_mid_n outp outn pd test qt clk osc jb_biquad
cload_p outp 0 2p
cload_n outn 0 2p
xosc_load osc 0 0 vdd vdd osc_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) i(vdd_hold)
tran 2n 10u
meas tran ipd_hold avg i(vdd_hold) from=5u to=10u
let ipd_ua = 1e6 * abs(ipd_hold)
echo "ipd_ua = $&ipd_ua"
.endc
.end
