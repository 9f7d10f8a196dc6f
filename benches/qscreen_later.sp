* jasper-biquad qscreen_later: setting 2 from rest, and later periods read at OSC
.include spice/jb_network.spice
.include spice/jb_biquad.spice

.param rsource=200
.param clock_on=44u

* Gear integration, as in the osc bench, so that the comparator's latch does not ring.
.options method=gear

* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS, REAL EDGES BEHIND 100 OHM
* TEST and QT rise together from filter mode, so setting 2 starts from rest. CLK runs from 44 us to
* the end of the run, over 8 periods of setting 2 and the edges that arm the count. These periods
* follow those that the qscreen bench reads, which end by 39 us at every corner.
vpd pd_drive 0 0
vtest test_drive 0 pwl(0 0 2u 0 2.0002u {vdd})
vqt qt_drive 0 pwl(0 0 2u 0 2.0002u {vdd})
vclk clk_drive 0 pulse(0 {vdd} {clock_on} 0.15n 0.15n 9.85n 20n)
rpd pd_drive pd 100
rtest test_drive test 100
rqt qt_drive qt 100
rclk clk_drive clk 100

* INPUT, DRIVING STAGE AT VDD/2 WITH 10 MV DIFFERENTIAL HELD
* R1 opens as TEST rises, so the input no longer reaches the oscillator. The 10 mV held in filter
* mode leaves the integrators a differential state to grow from, which the symmetric netlist would lack.
vinp inp_drive 0 {vdd/2+5m}
vinn inn_drive 0 {vdd/2-5m}
rinp inp_drive inp {rsource}
rinn inn_drive inn {rsource}

* MACRO AND LOADS
x1 vdd 0 inp inn outp outn pd test qt clk osc jb_biquad
cload_p outp 0 2p
cload_n outn 0 2p
xosc_load osc 0 0 vdd vdd osc_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(osc)

* CLK costs most of the run, so the run stops every 2 us from 56 us on once OSC has risen 11 times,
* one more than the post script counts; the slowest corner runs on to 68 us.
stop when time = 56u
stop when time = 58u
stop when time = 60u
stop when time = 62u
stop when time = 64u
stop when time = 66u
tran 1n 68u 0 5n
repeat 6
  let high = v(osc) gt (v(vdd)[0] / 2)
  let points = length(high)
  let rises = high[1,points-1] - high[0,points-2]
  let osc_rises = mean(rises gt 0.5) * (points - 1)
  if osc_rises < 11
    resume
  end
end
let stop_time = time[length(time) - 1]

* RECORD FOR THE POST SCRIPT
let differential = v(outp) - v(outn)
wrdata qscreen_wave.txt differential v(osc) v(vdd)
echo "start 2e-6 s2 nominal" > segments.txt
echo "start $&stop_time end end" >> segments.txt
.endc
.end
