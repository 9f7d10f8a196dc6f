* jasper-biquad comparator: OSC edges while the input ramps slowly through the offset

.param rsource=200

* The ramp resolves microvolts, so the default reltol of 1e-3 on nodes near 1 V is too coarse:
* with it one mismatch sample decided back and forth 10 uV from its offset.
.options reltol=1e-5
.param test_on=40n
.param ramp_start=100n
.param center=0
.param span=40m
.param ramp=0.8u
.param hold=0.1u

* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS, REAL EDGES BEHIND 100 OHM
vpd pd_drive 0 0
vtest test_drive 0 pwl(0 0 {test_on} 0 {test_on+0.2n} {vdd})
vclk clk_drive 0 pulse(0 {vdd} 5n 0.15n 0.15n 9.85n 20n)
rpd pd_drive pd 100
rtest test_drive test 100
rclk clk_drive clk 100

* TIME STEP PACER
* This source drives nothing. Its corners hold the time step near 10 ps for 0.7 ns after each CLK
* rising edge and near 20 ps for 1.3 ns more, because a longer step lets the simulator freeze a
* metastable latch or flip its decision.
vpace pace 0 pwl(
+ 0 0 5n 0 5.025n 1 5.05n 0 5.075n 1 5.1n 0 5.125n 1 5.15n 0 5.175n 1 5.2n 0 5.225n 1 5.25n 0
+ 5.275n 1 5.3n 0 5.325n 1 5.35n 0 5.375n 1 5.4n 0 5.425n 1 5.45n 0 5.475n 1 5.5n 0 5.525n 1 5.55n 0
+ 5.575n 1 5.6n 0 5.625n 1 5.65n 0 5.675n 1 5.7n 0 5.75n 1 5.8n 0 5.85n 1 5.9n 0 5.95n 1 6n 0
+ 6.05n 1 6.1n 0 6.15n 1 6.2n 0 6.25n 1 6.3n 0 6.35n 1 6.4n 0 6.45n 1 6.5n 0 6.55n 1 6.6n 0
+ 6.65n 1 6.7n 0 6.75n 1 6.8n 0 6.85n 1 6.9n 0 6.95n 1 20n 0
+ ) r=0
rpace pace 0 1meg

* INPUT, RISING RAMP THEN FALLING RAMP ABOUT CENTER
* The second OTA drives the comparator, so each side sees about 200 Ohm and 2 pF. The input may
* start lead_in below the ramp, because the first decision after the clock starts follows a long
* reset and its offset differs from the others by more than 20 uV in some samples.
.param lead_in=0
.param start={center-span-lead_in}
.param low={center-span}
.param high={center+span}
.param top_start={ramp_start+ramp}
.param top_end={ramp_start+ramp+hold}
.param bottom={ramp_start+2*ramp+hold}
vinp inp_drive 0 pwl(0 {vdd/2+start/2} {ramp_start-20n} {vdd/2+start/2} {ramp_start} {vdd/2+low/2}
+ {top_start} {vdd/2+high/2} {top_end} {vdd/2+high/2} {bottom} {vdd/2+low/2})
vinn inn_drive 0 pwl(0 {vdd/2-start/2} {ramp_start-20n} {vdd/2-start/2} {ramp_start} {vdd/2-low/2}
+ {top_start} {vdd/2-high/2} {top_end} {vdd/2-high/2} {bottom} {vdd/2-low/2})
rinp inp_drive inp {rsource}
rinn inn_drive inn {rsource}
cinp inp 0 2p
cinn inn 0 2p

* CLOCK GATE, COMPARATOR AND LOADS
xcontrol vdd 0 pd test clk pd_i pd_b test_i test_b en en_b clk_cmp 0 set2 set2_b cross cross_b
+ en1 en1_b jb_control
xcomparator vdd 0 inp inn clk_cmp en osc jb_comparator
cwire_clk_cmp clk_cmp 0 20f
cwire_osc osc 0 20f
xosc_load osc 0 0 vdd vdd osc_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
save v(vdd) v(osc) v(inp_drive) v(inn_drive) v(clk_cmp)

* OFFSET SEARCH
* Three rising ramps, 40 samples over 80 mV, then 30 over 5 mV and 30 over 400 uV, each centred on
* the last estimate. The sample that turned OSC high is the last CLK_CMP rising edge before the OSC
* edge, so the offset lies within half a step of the ramp's value 10 ns earlier.
set estimate_value = 0
set stop_time = 0.96u
alterparam ramp = 0.8u
foreach search_span 40m 2.5m 200u
  alterparam center = $estimate_value
  alterparam span = $search_span
  reset
  tran 1n $stop_time 0 1n
  let half = v(vdd)[0] / 2
  let vdiff = v(inp_drive) - v(inn_drive)
  meas tran osc_edge when v(osc)=half rise=1 from=40n
  meas tran sample_edge when v(clk_cmp)=half rise=last from=40n to=$&osc_edge
  let between = sample_edge - 10n
  meas tran estimate find vdiff at=$&between
  set estimate_value = $&estimate
  alterparam ramp = 0.6u
  set stop_time = 0.76u
end

* COUNTED RUN, RISING AND FALLING RAMPS OF 40 SAMPLES
alterparam center = $estimate_value
alterparam span = 20u
alterparam lead_in = 1m
alterparam ramp = 0.8u
reset
tran 1n 1.86u 0 1n
let vdiff = v(inp_drive) - v(inn_drive)
let offset_mv = $estimate_value * 1e3
let step_uv = 2 * 20 / 40
echo "offset_mv = $&offset_mv"
echo "ramp_step_uv = $&step_uv"
wrdata comparator_wave.txt v(osc) v(vdd) vdiff v(clk_cmp)
.endc
.end
