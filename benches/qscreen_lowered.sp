* jasper-biquad qscreen_lowered: the count ratio with Q lowered element by element, and the slowest start
.include spice/jb_network.spice
.include spice/jb_biquad.spice

.param rsource=200

* Gear integration, as in the osc bench, so that the comparator's latch does not ring.
.options method=gear

* SEGMENTS
* QT falls for each setting 1 segment and rises for each setting 2 segment. At the start of each
* altered segment the control section stops the run and scales the network's own devices with
* alter, so that every sample keeps its mismatch. Its stop times and segments.txt follow this table.
*   start (us)  setting  network
*   2           2        nominal, from rest
*   50          1        nominal
*   86          2        RQ -10 %, Q -10 %, setting 2 alone
*   112         1        C1 x 0.81, Q -10 %
*   136         2        C1 x 0.81, Q -10 %
*   162         1        C2 x 1.2, Q -8.7 %
*   186         2        C2 x 1.2, Q -8.7 %
*   212         filter   C2 x 1.235, Q -10 %, TEST and QT low
*   218         2        C2 x 1.235, Q -10 %, from rest, the slowest start

* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS, REAL EDGES BEHIND 100 OHM
* CLK is held low, so the comparator only loads the output and the run stays short. The qscreen
* bench reads OSC.
vpd pd_drive 0 0
vtest test_drive 0 pwl(0 0 2u 0 2.0002u {vdd} 212u {vdd} 212.0002u 0 218u 0 218.0002u {vdd})
vqt qt_drive 0 pwl(0 0 2u 0 2.0002u {vdd} 50u {vdd}
+ 50.0002u 0 86u 0 86.0002u {vdd} 112u {vdd}
+ 112.0002u 0 136u 0 136.0002u {vdd} 162u {vdd}
+ 162.0002u 0 186u 0 186.0002u {vdd} 212u {vdd}
+ 212.0002u 0 218u 0 218.0002u {vdd})
vclk clk_drive 0 0
rpd pd_drive pd 100
rtest test_drive test 100
rqt qt_drive qt 100
rclk clk_drive clk 100

* INPUT, DRIVING STAGE AT VDD/2 WITH 10 MV DIFFERENTIAL HELD
* R1 opens each time TEST rises, so the input no longer reaches the oscillator. The 10 mV held in filter
* mode (before 2 us and from 212 to 218 us) leaves the integrators a differential state to grow from,
* which the symmetric netlist would lack.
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
save v(vdd) v(outp) v(outn)

* UNITS OF THE NETWORK
set rq_units = ( xrqp_1 xrqp_2 xrqp_3 xrqp_4 xrqp_5 xrqp_6 xrqp_7 xrqn_1 xrqn_2 xrqn_3 xrqn_4 xrqn_5 xrqn_6 xrqn_7 )
set c1_units = ( xc1p_1 xc1p_2 xc1p_3 xc1p_4 xc1n_1 xc1n_2 xc1n_3 xc1n_4 )
set c2_units = ( xc2p_1 xc2p_2 xc2p_3 xc2p_4 xc2n_1 xc2n_2 xc2n_3 xc2n_4 )

stop when time = 86u
stop when time = 112u
stop when time = 162u
stop when time = 212u
tran 1n 254u 0 5n

* RQ -10 %, Q -10 %, SETTING 2 ALONE
foreach unit $rq_units
  let value = @r.x1.xnetwork.{$unit}.rbody[resistance] * 0.9
  alter @r.x1.xnetwork.{$unit}.rbody[resistance] = value
  let value = @r.x1.xnetwork.{$unit}.rhead[resistance] * 0.9
  alter @r.x1.xnetwork.{$unit}.rhead[resistance] = value
end
resume

* C1 X 0.81, Q -10 %
foreach unit $rq_units
  let value = @r.x1.xnetwork.{$unit}.rbody[resistance] * (1 / 0.9)
  alter @r.x1.xnetwork.{$unit}.rbody[resistance] = value
  let value = @r.x1.xnetwork.{$unit}.rhead[resistance] * (1 / 0.9)
  alter @r.x1.xnetwork.{$unit}.rhead[resistance] = value
end
foreach unit $c1_units
  let value = @c.x1.xnetwork.{$unit}.c1[capacitance] * 0.81
  alter @c.x1.xnetwork.{$unit}.c1[capacitance] = value
end
resume

* C2 X 1.2, Q -8.7 %
foreach unit $c1_units
  let value = @c.x1.xnetwork.{$unit}.c1[capacitance] * (1 / 0.81)
  alter @c.x1.xnetwork.{$unit}.c1[capacitance] = value
end
foreach unit $c2_units
  let value = @c.x1.xnetwork.{$unit}.c1[capacitance] * 1.2
  alter @c.x1.xnetwork.{$unit}.c1[capacitance] = value
end
resume

* C2 X 1.235, Q -10 %, FROM REST
foreach unit $c2_units
  let value = @c.x1.xnetwork.{$unit}.c1[capacitance] * (1.235 / 1.2)
  alter @c.x1.xnetwork.{$unit}.c1[capacitance] = value
end
resume

* RECORD FOR THE POST SCRIPT
let differential = v(outp) - v(outn)
wrdata qscreen_wave.txt differential v(vdd)
echo "start 2e-6 s2 nominal" > segments.txt
echo "start 50e-6 s1 nominal" >> segments.txt
echo "start 86e-6 s2 rq_low" >> segments.txt
echo "start 112e-6 s1 c1_low" >> segments.txt
echo "start 136e-6 s2 c1_low" >> segments.txt
echo "start 162e-6 s1 c2_high" >> segments.txt
echo "start 186e-6 s2 c2_high" >> segments.txt
echo "start 212e-6 filter rest" >> segments.txt
echo "start 218e-6 s2 c2_low" >> segments.txt
echo "start 254e-6 end end" >> segments.txt
.endc
.end
