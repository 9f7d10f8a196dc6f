* jasper-biquad limiter: knee currents against the reference copy, rest and off conductance, power-down current
.param rsource=100

* SUPPLIES
* Each limiter has its own supply, apart from its control and bias, so that its own current can be read.
vsupply vdd 0 {vdd}
vdd_test vdd vdd_test 0
vdd_filter vdd vdd_filter 0
vdd_down vdd vdd_down 0
vlimiter_down vdd vdd_limiter_down 0

* CONTROLS FOR TEST MODE, FILTER MODE AND POWER-DOWN, REAL LEVELS BEHIND 100 OHM
vhigh high_drive 0 {vdd}
vlow low_drive 0 0
rpd_test low_drive pd_test 100
rtest_test high_drive test_test 100
rpd_filter low_drive pd_filter 100
rtest_filter low_drive test_filter 100
rpd_down high_drive pd_down 100
rtest_down high_drive test_down 100

* OUT AND VIRTUAL GROUND OF THE POSITIVE SIDE
* OUTP is swept through both knees. VGP sits at VDD/2 plus vshift, and the negative side rests at VDD/2.
vout out_drive 0 {vdd/2}
vshift shift 0 0
vvg vg_drive shift {vdd/2}
vrest rest_drive 0 {vdd/2}
rout_test out_drive outp_test {rsource}
rout_filter out_drive outp_filter {rsource}
rvg_test vg_drive vgp_test {rsource}
rvg_filter vg_drive vgp_filter {rsource}
vsense_test outp_test outp_test_in 0
vsense_filter outp_filter outp_filter_in 0

* TEST MODE
xcontrol_test vdd_test 0 pd_test test_test 0 pd_i_test pd_b_test test_i_test test_b_test en_test en_b_test clk_test
+ 0 set2_test set2_b_test cross_test cross_b_test en1_test en1_b_test
+ jb_control
xbias_test vdd_test 0 pd_i_test pd_b_test ib1_test ib2_test vcm_test iref_test iref2_test jb_bias
viref_test iref_limiter_test iref_test 0
xlimiter_test vdd_test 0 outp_test_in rest_test vgp_test rest_test en1_test en1_b_test iref_limiter_test
+ jb_limiter
rrest_test rest_drive rest_test {rsource}
rib1_test vdd_test ib1_test 10k
rib2_test vdd_test ib2_test 10k
riref2_test vdd_test iref2_test 10k

* FILTER MODE
xcontrol_filter vdd_filter 0 pd_filter test_filter 0 pd_i_filter pd_b_filter test_i_filter test_b_filter
+ en_filter en_b_filter clk_filter 0 set2_filter set2_b_filter
+ cross_filter cross_b_filter en1_filter en1_b_filter jb_control
xbias_filter vdd_filter 0 pd_i_filter pd_b_filter ib1_filter ib2_filter vcm_filter iref_filter iref2_filter jb_bias
xlimiter_filter vdd_filter 0 outp_filter_in rest_filter vgp_filter rest_filter en1_filter en1_b_filter iref_filter
+ jb_limiter
rrest_filter rest_drive rest_filter {rsource}
rib1_filter vdd_filter ib1_filter 10k
rib2_filter vdd_filter ib2_filter 10k
riref2_filter vdd_filter iref2_filter 10k

* POWER-DOWN, EVERY OUT AND VIRTUAL GROUND AT VDD/2
xcontrol_down vdd_down 0 pd_down test_down 0 pd_i_down pd_b_down test_i_down test_b_down en_down en_b_down
+ clk_down 0 set2_down set2_b_down cross_down cross_b_down en1_down en1_b_down jb_control
xbias_down vdd_down 0 pd_i_down pd_b_down ib1_down ib2_down vcm_down iref_down iref2_down jb_bias
xlimiter_down vdd_limiter_down 0 rest_down rest_down rest_down rest_down en1_down en1_b_down iref_down jb_limiter
rrest_down rest_drive rest_down {rsource}
rib1_down vdd_down ib1_down 10k
rib2_down vdd_down ib2_down 10k
riref2_down vdd_down iref2_down 10k

.control
set num_threads=1

* HEADROOM OF THE COPIES AND POWER-DOWN CURRENT
op
let half = v(vdd) / 2
let sink_margin = min(min(v(xlimiter_test.gp), v(xlimiter_test.vcp)), v(xlimiter_test.vl))
let source_margin = v(vdd) - max(max(v(xlimiter_test.gn), v(xlimiter_test.vcn)), v(xlimiter_test.vh))
let headroom_v = min(sink_margin, source_margin)
let limiter_pd_na = 1e9 * abs(i(vlimiter_down))
let threshold_mv = 1e3 * (v(xlimiter_test.vh) - v(xlimiter_test.vl)) / 2
echo "headroom_v = $&headroom_v"
echo "limiter_pd_na = $&limiter_pd_na"
echo "threshold_mv = $&threshold_mv"
set half = $&half
let swing_low = half - 0.35
let swing_high = half + 0.35
set swing_low = $&swing_low
set swing_high = $&swing_high

* KNEES, REST CONDUCTANCE, AND OFF CONDUCTANCE OVER THE FILTER-MODE SWING OF VDD/2 +- 0.35 V
* The reference is the 1 uA copy, 2/5 of the current drawn at IREF. Each limiter device is one replica (k = 1).
dc vout 0.4 1.5 2m
let copy = 0.4 * i(viref_test)
meas dc reference find copy at=0.9
meas dc knee_high find i(vsense_test) when v(outp_test_in)=v(xlimiter_test.vh)
meas dc knee_low find i(vsense_test) when v(outp_test_in)=v(xlimiter_test.vl)
let conductance = deriv(i(vsense_test))
meas dc rest find conductance at=$half
let off_conductance = abs(deriv(i(vsense_filter)))
meas dc off_worst max off_conductance from=$swing_low to=$swing_high
let knee_high_ratio = knee_high / reference
let knee_low_ratio = -knee_low / reference
let g_rest_us = 1e6 * rest
let g_off_ns = 1e9 * off_worst
echo "knee_high_ratio = $&knee_high_ratio"
echo "knee_low_ratio = $&knee_low_ratio"
echo "g_rest_us = $&g_rest_us"
echo "g_off_ns = $&g_off_ns"

* REST CONDUCTANCE WITH THE VIRTUAL GROUND 50 MV ABOVE AND BELOW, THE WORSE OF THE TWO
set worst = 0
foreach shift 0.05 -0.05
  alter vshift dc = $shift
  dc vout 0.4 1.5 2m
  let conductance = deriv(i(vsense_test))
  meas dc rest find conductance at=$half
  let candidate = max($worst, 1e6 * rest)
  set worst = $&candidate
end
echo "g_rest_shift_us = $worst"
.endc
.end
