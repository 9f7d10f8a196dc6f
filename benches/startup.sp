* jasper-biquad startup: supply ramp with PD low, bias and both OTAs from 0 V
.include spice/jb_network.spice
.include spice/jb_biquad.spice

.param rsource=200

* SUPPLY RAMP, EVERY NODE STARTS AT 0 V
vsupply vdd 0 pwl(0 0 20u {vdd})
vdd_macro vdd vdd_macro 0

* CONTROLS HELD LOW
vpd pd_drive 0 0
vtest test_drive 0 0
vclk clk_drive 0 0
rpd pd_drive pd 100
rtest test_drive test 100
rclk clk_drive clk 100

* INPUTS FROM A DRIVING STAGE ON THE SAME SUPPLY, COMMON MODE VDD/2
einp inp_drive 0 vdd 0 0.5
einn inn_drive 0 vdd 0 0.5
rinp inp_drive inp {rsource}
rinn inn_drive inn {rsource}

* MACRO AND LOADS
x1 vdd_macro 0 inp inn outp outn pd test clk osc jb_biquad
cload_p outp 0 2p
cload_n outn 0 2p
xosc_load osc 0 0 vdd vdd osc_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) i(vdd_macro) v(x1.out1p) v(x1.out1n) v(outp) v(outn)
tran 5n 40u uic

* SUPPLY CURRENT WITHIN 2% OF FINAL, FROM THE END OF THE RAMP
let supply = abs(i(vdd_macro))
meas tran final avg supply from=38u to=40u
let outside = abs(supply - final) - 0.02 * final
meas tran last_out when outside=0 fall=last
let settle_us = 1e6 * (last_out - 20u)
if settle_us < 0
  let settle_us = 0
end
echo "settle_us = $&settle_us"
let supply_ma = 1e3 * final
echo "supply_ma = $&supply_ma"

* BOTH OTAS' OUTPUT COMMON MODES AT VDD/2
let half = v(vdd)[length(v(vdd)) - 1] / 2
let cm1 = (v(x1.out1p) + v(x1.out1n)) / 2
let cm2 = (v(outp) + v(outn)) / 2
meas tran end_cm1 avg cm1 from=39.5u to=40u
meas tran end_cm2 avg cm2 from=39.5u to=40u
let cm_error_mv = 1e3 * max(abs(end_cm1 - half), abs(end_cm2 - half))
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
