* jasper-biquad startup: supply ramps of 20 us and 1 us with PD low, bias and both OTAs from 0 V
.include spice/jb_network.spice
.include spice/jb_biquad.spice

.param rsource=200

* SUPPLIES, A SLOW AND A FAST RAMP, EVERY NODE STARTS AT 0 V
* The bias starts during the slow ramp, so only the fast one shows a settling time.
vslow slow 0 pwl(0 0 20u {vdd})
vfast fast 0 pwl(0 0 1u {vdd})
vdd_slow slow vdd_slow 0
vdd_fast fast vdd_fast 0

* CONTROLS HELD LOW
vpd pd_drive 0 0
vqt qt_drive 0 0
vtest test_drive 0 0
vclk clk_drive 0 0
rpd pd_drive pd 100
rtest test_drive test 100
rqt qt_drive qt 100
rclk clk_drive clk 100

* INPUTS FROM DRIVING STAGES ON THE SAME SUPPLIES, COMMON MODE VDD/2
eslow_p slow_inp_drive 0 slow 0 0.5
eslow_n slow_inn_drive 0 slow 0 0.5
efast_p fast_inp_drive 0 fast 0 0.5
efast_n fast_inn_drive 0 fast 0 0.5
rslow_p slow_inp_drive slow_inp {rsource}
rslow_n slow_inn_drive slow_inn {rsource}
rfast_p fast_inp_drive fast_inp {rsource}
rfast_n fast_inn_drive fast_inn {rsource}

* MACROS AND LOADS
xslow vdd_slow 0 slow_inp slow_inn outp_slow outn_slow pd test qt clk slow_osc jb_biquad
xfast vdd_fast 0 fast_inp fast_inn outp_fast outn_fast pd test qt clk fast_osc jb_biquad
cslow_p outp_slow 0 2p
cslow_n outn_slow 0 2p
cfast_p outp_fast 0 2p
cfast_n outn_fast 0 2p
xslow_osc_load slow_osc 0 0 slow slow slow_osc_b sky130_fd_sc_hd__inv_1
xfast_osc_load fast_osc 0 0 fast fast fast_osc_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(slow) v(fast) i(vdd_slow) i(vdd_fast) v(xslow.out1p) v(xslow.out1n) v(outp_slow) v(outn_slow) v(xfast.out1p) v(xfast.out1n) v(outp_fast) v(outn_fast)
tran 5n 40u uic

* SUPPLY CURRENT WITHIN 2% OF FINAL, FROM THE END OF EACH RAMP
* A current that never leaves the band after the ramp reads 0.
foreach ramp slow fast
  let supply = abs(i(vdd_$ramp))
  meas tran final avg supply from=38u to=40u
  let outside = abs(supply - final) - 0.02 * final
  let top = 0.999 * v($ramp)[length(v($ramp)) - 1]
  meas tran ramp_end when v($ramp)=$&top rise=1
  meas tran last_out when outside=0 fall=last
  let settle_us = 1e6 * (last_out - ramp_end)
  if settle_us < 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
  let ramp_us = 1e6 * ramp_end
  echo "ramp_us = $&ramp_us"
  let supply_ma = 1e3 * final
  echo "supply_ma = $&supply_ma"

  * BOTH OTAS' OUTPUT COMMON MODES AT VDD/2
  let half = v($ramp)[length(v($ramp)) - 1] / 2
  let cm1 = (v(x{$ramp}.out1p) + v(x{$ramp}.out1n)) / 2
  let cm2 = (v(outp_$ramp) + v(outn_$ramp)) / 2
  meas tran end_cm1 avg cm1 from=39.5u to=40u
  meas tran end_cm2 avg cm2 from=39.5u to=40u
  let cm_error_mv = 1e3 * max(abs(end_cm1 - half), abs(end_cm2 - half))
  echo "cm_error_mv = $&cm_error_mv"
end
.endc
.end
