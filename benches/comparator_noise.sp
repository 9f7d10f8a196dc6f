* jasper-biquad comparator noise: kT/C estimate from the integrating capacitance and the pair's gm/ID

.param rsource=200

* SUPPLY AND TEMPERATURE
vdd vdd 0 {vdd}
btemperature kelvin 0 v=temper+273.15

* RESET STATE, CLK LOW
* One copy takes a probe current at the drain node dn and the other at the output node outn, so
* that each admittance is read alone.
vclk_low clk_low 0 0
ven en_drive 0 {vdd}
ren en_drive en 100
vbias_p bias_p_drive 0 {vdd/2}
vbias_n bias_n_drive 0 {vdd/2}
rbias_p bias_p_drive bias_p {rsource}
rbias_n bias_n_drive bias_n {rsource}
cbias_p bias_p 0 2p
cbias_n bias_n 0 2p
xdrain vdd 0 bias_p bias_n clk_low en osc_drain jb_comparator
xoutput vdd 0 bias_p bias_n clk_low en osc_output jb_comparator
iprobe_drain 0 xdrain.dn dc 0 ac 1
iprobe_output 0 xoutput.outn dc 0 ac 1

* START OF INTEGRATION, CLK HIGH
* The drain and output nodes are held at VDD, where they stand when CLK rises, and the held
* currents give the input pair's drain current and transconductance.
vclk_high clk_high 0 {vdd}
vinp inp_drive 0 dc {vdd/2} ac 0.5
vinn inn_drive 0 dc {vdd/2} ac 0.5 180
rinp inp_drive inp {rsource}
rinn inn_drive inn {rsource}
cinp inp 0 2p
cinn inn 0 2p
xstart vdd 0 inp inn clk_high en osc_start jb_comparator
vhold_dn xstart.dn 0 {vdd}
vhold_dp xstart.dp 0 {vdd}
vhold_outn xstart.outn 0 {vdd}
vhold_outp xstart.outp 0 {vdd}

.control
set num_threads=1
op
let drain_current = -(i(vhold_dn) + i(vhold_dp)) / 2
let temperature = v(kelvin)
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_drain = imag(1 / v(xdrain.dn)) / omega
let c_output = imag(1 / v(xoutput.outn)) / omega
let gm = abs(i(vhold_dn) - i(vhold_dp)) / abs(v(inp) - v(inn))
let gm_id = gm / op1.drain_current

* INPUT-REFERRED NOISE
* The pair's noise current integrates on both nodes of a side until the latch takes over, which
* happens before they have fallen by VDD. With VDD in place of that fall, the estimate at the pair's
* starting gm/ID is low, and the floor, at the weak-inversion limit gm/ID = 1/UT with shot noise,
* is lower still: sqrt(kT/C) scaled by sqrt(2 UT/VDD).
let gamma = 2 / 3
let boltzmann = 1.380649e-23
let thermal_voltage = boltzmann * op1.temperature / 1.602176634e-19
let cint_ff = real(c_drain + c_output) * 1e15
let cint = cint_ff * 1e-15
let gm_id = real(gm_id)
let kt_c_uv = 1e6 * sqrt(boltzmann * op1.temperature / cint)
let noise_uv = 1e6 * sqrt(4 * boltzmann * op1.temperature * gamma / (gm_id * cint * op1.v(vdd)))
let noise_floor_uv = kt_c_uv * sqrt(2 * thermal_voltage / op1.v(vdd))
let pair_current_ua = op1.drain_current * 1e6
echo "cint_ff = $&cint_ff"
echo "gm_id = $&gm_id"
echo "pair_current_ua = $&pair_current_ua"
echo "kt_c_uv = $&kt_c_uv"
echo "noise_uv = $&noise_uv"
echo "noise_floor_uv = $&noise_floor_uv"
.endc
.end
