* jasper-biquad osc: -3 dB corner, then the test-mode oscillation read at OSC, in one run
.include spice/jb_network.spice
.include spice/jb_biquad.spice

.param rsource=200
.param test_on=2u
.param clock_on=22u

* The trapezoidal rule rings on the comparator's latch and output nodes at this bench's time steps,
* and in one mismatch sample at another seed it turned a decision 5 mV past the threshold. Gear
* integration does not ring.
.options method=gear

* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS, REAL EDGES BEHIND 100 OHM
* CLK runs for 1 us in filter mode, to show that OSC stays low, and again for the last periods.
vpd pd_drive 0 0
vqt qt_drive 0 0
vtest test_drive 0 pwl(0 0 {test_on} 0 {test_on+0.2n} {vdd})
vclk_idle clk_drive clk_mid pulse(0 {vdd} 1u 0.15n 0.15n 9.85n 20n 50)
vclk_count clk_mid 0 pulse(0 {vdd} {clock_on} 0.15n 0.15n 9.85n 20n)
rpd pd_drive pd 100
rtest test_drive test 100
rqt qt_drive qt 100
rclk clk_drive clk 100

* INPUT, DRIVING STAGE AT VDD/2, 10 MV DIFFERENTIAL HELD FOR THE TRANSIENT
* R1 opens as TEST rises, so the input no longer reaches the oscillator. The 10 mV held in filter mode
* leaves the integrators a differential state to grow from, which the symmetric netlist would lack.
vinp inp_drive 0 dc {vdd/2} ac 0.5 pwl(0 {vdd/2+5m} 1 {vdd/2+5m})
vinn inn_drive 0 dc {vdd/2} ac 0.5 180 pwl(0 {vdd/2-5m} 1 {vdd/2-5m})
rinp inp_drive inp {rsource}
rinn inn_drive inn {rsource}

* MACRO AND LOADS
x1 vdd 0 inp inn outp outn pd test qt clk osc jb_biquad
cload_p outp 0 2p
cload_n outn 0 2p
xosc_load osc 0 0 vdd vdd osc_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(outp) v(outn) v(osc) v(clk) v(x1.out1p) v(x1.out1n)

* -3 DB CORNER, FILTER MODE
ac dec 100 1k 100meg
let gain = vdb(outp,outn) - vdb(inp,inn)
meas ac gain_low find gain at=1k
let drop = gain - gain_low + 3
meas ac f3db when drop=0 fall=1
let f3db_mhz = f3db / 1e6
echo "f3db_mhz = $&f3db_mhz"
set corner_mhz = $&f3db_mhz

* TEST MODE
* CLK costs most of the run, so the run stops every 2 us from 37 us on once OSC has risen 19 times,
* one more than the post script counts; the slowest corner runs on to 47 us.
stop when time = 37u
stop when time = 39u
stop when time = 41u
stop when time = 43u
stop when time = 45u
tran 1n 47u 0 5n
repeat 5
  let high = v(osc) gt (v(vdd)[0] / 2)
  let points = length(high)
  let rises = high[1,points-1] - high[0,points-2]
  let osc_rises = mean(rises gt 0.5) * (points - 1)
  if osc_rises < 19
    resume
  end
end
let stop_time = time[length(time) - 1]

* OSC IN FILTER MODE WITH CLK RUNNING
meas tran idle_high max v(osc) from=0.5u to=2u
echo "osc_idle_v = $&idle_high"

* PERIODS AT OSC AND AT THE OUTPUT, IN THE POST SCRIPT
* Comparator kickback puts sub-millivolt bumps on the output's slopes, so its periods are counted
* with hysteresis there.
echo "$corner_mhz" > corner.txt
let differential = v(outp) - v(outn)
wrdata osc_wave.txt differential v(osc) v(vdd)

* HEADROOM OF THE OTA OUTPUTS WHILE CLK RUNS
meas tran high1 max v(x1.out1p) from=22.1u to=$&stop_time
meas tran low1 min v(x1.out1p) from=22.1u to=$&stop_time
meas tran high2 max v(outp) from=22.1u to=$&stop_time
meas tran low2 min v(outp) from=22.1u to=$&stop_time
let supply = v(vdd)[length(v(vdd)) - 1]
let osc_rail_margin_v = min(min(low1, low2), supply - max(high1, high2))
echo "osc_rail_margin_v = $&osc_rail_margin_v"
.endc
.end
