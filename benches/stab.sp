* jasper-biquad stab: loop gain of each OTA inside the filter, differential and common mode
.include spice/jb_network.spice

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

* INPUT, DRIVING STAGE AT VDD/2
vinp inp_drive 0 {vdd/2}
vinn inn_drive 0 {vdd/2}
rinp inp_drive inp {rsource}
rinn inn_drive inn {rsource}

* MACRO, AS IN JB_BIQUAD, WITH BREAKS AT THE OTA OUTPUTS AND AT THE CMFB SENSE NODES
xcontrol vdd 0 pd test clk pd_i pd_b test_i test_b en en_b clk_cmp qt set2 set2_b cross cross_b
+ en1 en1_b jb_control
xbias vdd 0 pd_i pd_b ib1 ib2 vcm iref iref2 jb_bias
xota1 vdd 0 vg1n vg1p drive1p drive1n vcm ib1 pd_i pd_b sense1 sense1_in jb_ota
xota2 vdd 0 vg2n vg2p drive2p drive2n vcm ib2 pd_i pd_b sense2 sense2_in jb_ota
xnetwork vdd 0 inp inn out1p out1n outp outn vg1p vg1n vg2p vg2n cross cross_b set2 set2_b en1 en1_b
+ iref iref2 en en_b jb_network
xcomparator vdd 0 outp outn clk_cmp en osc jb_comparator
cwire_clk_cmp clk_cmp 0 20f

* LOADS
cload_p outp 0 2p
cload_n outn 0 2p
xosc_load osc 0 0 vdd vdd osc_b sky130_fd_sc_hd__inv_1

* INJECTION, DRIVER SIDE TO LOAD SIDE, ALL AT ZERO UNTIL A RUN SETS ONE
vbreak1p out1p drive1p dc 0 ac 0
vbreak1n out1n drive1n dc 0 ac 0
vbreak2p outp drive2p dc 0 ac 0
vbreak2n outn drive2n dc 0 ac 0
vbreak1s sense1_in sense1 dc 0 ac 0
vbreak2s sense2_in sense2 dc 0 ac 0
iinject1p 0 out1p dc 0 ac 0
iinject1n 0 out1n dc 0 ac 0
iinject2p 0 outp dc 0 ac 0
iinject2n 0 outn dc 0 ac 0
iinject1s 0 sense1_in dc 0 ac 0
iinject2s 0 sense2_in dc 0 ac 0

* COMMON-MODE KICK, A 1 UA PULSE INTO EACH SENSE NODE IN THE TRANSIENT ONLY
ikick1s 0 sense1_in dc 0 pulse(0 1u 300n 1n 1n 50n 1)
ikick2s 0 sense2_in dc 0 pulse(0 1u 300n 1n 1n 50n 1)

.control
set num_threads=1

* OPERATING POINT, OUTPUT COMMON MODES AND SUPPLY CURRENT
op
let half = v(vdd) / 2
let cm1 = (v(out1p) + v(out1n)) / 2
let cm2 = (v(outp) + v(outn)) / 2
let op_cm_error_mv = 1e3 * max(abs(cm1 - half), abs(cm2 - half))
let op_supply_ma = -1e3 * i(vdd)
echo "op_cm_error_mv = $&op_cm_error_mv"
echo "op_supply_ma = $&op_supply_ma"

* FOLD CASCODE AND SINK HEADROOM, NODE VOLTAGES ONLY, SO THAT THE EXTRACTED OTA CAN BE PROBED
let cascode_1p = v(xota1.xp) - v(xota1.sp)
let cascode_1n = v(xota1.xn) - v(xota1.sn)
let cascode_2p = v(xota2.xp) - v(xota2.sp)
let cascode_2n = v(xota2.xn) - v(xota2.sn)
let sink_1p = v(xota1.sp)
let sink_1n = v(xota1.sn)
let sink_2p = v(xota2.sp)
let sink_2n = v(xota2.sn)
echo "fold_cascode_vds_v = $&cascode_1p"
echo "fold_cascode_vds_v = $&cascode_1n"
echo "fold_cascode_vds_v = $&cascode_2p"
echo "fold_cascode_vds_v = $&cascode_2n"
echo "fold_sink_vds_v = $&sink_1p"
echo "fold_sink_vds_v = $&sink_1n"
echo "fold_sink_vds_v = $&sink_2p"
echo "fold_sink_vds_v = $&sink_2n"

save v(vdd) i(vdd) v(drive1p) v(drive1n) v(out1p) v(out1n) v(drive2p) v(drive2n) v(outp) v(outn) v(sense1) v(sense1_in) v(sense2) v(sense2_in) i(vbreak1p) i(vbreak1n) i(vbreak2p) i(vbreak2n) i(vbreak1s) i(vbreak2s)

* OTA1, DIFFERENTIAL
alter @vbreak1p[acmag] = 0.5
alter @vbreak1n[acmag] = 0.5
alter @vbreak1n[acphase] = 180
ac dec 40 1k 3g
let driver = v(drive1p) - v(drive1n)
let load = v(out1p) - v(out1n)
wrdata loop_ota1_dm_v.txt driver load
alter @vbreak1p[acmag] = 0
alter @vbreak1n[acmag] = 0
alter @iinject1p[acmag] = 0.5
alter @iinject1n[acmag] = 0.5
alter @iinject1n[acphase] = 180
ac dec 40 1k 3g
let current = -(i(vbreak1p) - i(vbreak1n))
wrdata loop_ota1_dm_i.txt current
alter @iinject1p[acmag] = 0
alter @iinject1n[acmag] = 0

* OTA2, DIFFERENTIAL
alter @vbreak2p[acmag] = 0.5
alter @vbreak2n[acmag] = 0.5
alter @vbreak2n[acphase] = 180
ac dec 40 1k 3g
let driver = v(drive2p) - v(drive2n)
let load = v(outp) - v(outn)
wrdata loop_ota2_dm_v.txt driver load
alter @vbreak2p[acmag] = 0
alter @vbreak2n[acmag] = 0
alter @iinject2p[acmag] = 0.5
alter @iinject2n[acmag] = 0.5
alter @iinject2n[acphase] = 180
ac dec 40 1k 3g
let current = -(i(vbreak2p) - i(vbreak2n))
wrdata loop_ota2_dm_i.txt current
alter @iinject2p[acmag] = 0
alter @iinject2n[acmag] = 0

* OTA1, COMMON-MODE FEEDBACK
alter @vbreak1s[acmag] = 1
ac dec 40 1k 3g
let driver = v(sense1)
let load = v(sense1_in)
wrdata loop_ota1_cm_v.txt driver load
alter @vbreak1s[acmag] = 0
alter @iinject1s[acmag] = 1
ac dec 40 1k 3g
let current = -i(vbreak1s)
wrdata loop_ota1_cm_i.txt current
alter @iinject1s[acmag] = 0

* OTA2, COMMON-MODE FEEDBACK
alter @vbreak2s[acmag] = 1
ac dec 40 1k 3g
let driver = v(sense2)
let load = v(sense2_in)
wrdata loop_ota2_cm_v.txt driver load
alter @vbreak2s[acmag] = 0
alter @iinject2s[acmag] = 1
ac dec 40 1k 3g
let current = -i(vbreak2s)
wrdata loop_ota2_cm_i.txt current
alter @iinject2s[acmag] = 0

* COMMON-MODE KICK
tran 2n 3u 0 10n
let cm1 = (v(out1p) + v(out1n)) / 2
let cm2 = (v(outp) + v(outn)) / 2
wrdata cm_kick.txt cm1 cm2
.endc
.end
