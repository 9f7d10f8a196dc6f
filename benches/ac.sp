* jasper-biquad ac: -3 dB corner in filter mode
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

* INPUT, DRIVING STAGE AT VDD/2, SHIFTED BY VSHIFT
vshift shift 0 dc 0
vinp inp_drive shift dc {vdd/2} ac 0.5
vinn inn_drive shift dc {vdd/2} ac 0.5 180
rinp inp_drive inp {rsource}
rinn inn_drive inn {rsource}

* MACRO AND LOADS
x1 vdd 0 inp inn outp outn pd test qt clk osc jb_biquad
cload_p outp 0 2p
cload_n outn 0 2p
xosc_load osc 0 0 vdd vdd osc_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) i(vdd) v(x1.out1n) v(inp) v(inn) v(outp) v(outn) v(x1.vg1p) v(x1.out1p) v(x1.xnetwork.rqp) v(x1.xnetwork.r1p)

* -3 DB CORNER AND SWITCH RON AT THE INPUT COMMON MODE VDD/2, 0.1 V ABOVE AND 0.1 V BELOW
* The switches sit at the virtual grounds, which follow the input common mode.
foreach shift 0 0.1 -0.1
  alter vshift dc = $shift
  op
  let half = v(vdd) / 2
  let cm1 = (v(x1.out1p) + v(x1.out1n)) / 2
  let cm2 = (v(outp) + v(outn)) / 2
  let op_cm_error_mv = 1e3 * max(abs(cm1 - half), abs(cm2 - half))
  let op_supply_ma = -1e3 * i(vdd)
  echo "op_cm_error_mv = $&op_cm_error_mv"
  echo "op_supply_ma = $&op_supply_ma"
  ac dec 100 1k 100meg
  let gain = vdb(outp,outn) - vdb(inp,inn)
  meas ac gain_low find gain at=1k
  let drop = gain - gain_low + 3
  meas ac corner when drop=0 fall=1
  let f3db_mhz = corner / 1e6
  echo "f3db_mhz = $&f3db_mhz"
  echo "passband_db = $&gain_low"

  * The switch current is the current in its resistor string, so the voltage ratio is Ron over R.
  let damping_share = 100 * mag((v(x1.xnetwork.rqp) - v(x1.vg1p)) / (v(x1.out1p) - v(x1.xnetwork.rqp)))
  let input_share = 100 * mag((v(x1.xnetwork.r1p) - v(x1.vg1p)) / (v(inp) - v(x1.xnetwork.r1p)))
  meas ac damping_at find damping_share at=10k
  meas ac input_at find input_share at=10k
  echo "rq_switch_pct = $&damping_at"
  echo "r1_switch_pct = $&input_at"
  echo "input_shift_v = $shift"
end

* RESPONSE AT VDD/2 FOR THE DATASHEET
setplot ac1
wrdata ac_response.txt gain
.endc
.end
