* jasper-biquad ota_gain: open-loop gain of one OTA with its CMFB, loaded as in the filter

.param rsource=200

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vpd pd_drive 0 0
vpd_b pd_b_drive 0 {vdd}
rpd pd_drive pd 100
rpd_b pd_b_drive pd_b 100

* BIAS
* A resistor-fed NMOS mirror sinks IB at 1:4, as the bias cell does (21 uA at tt).
rbias vdd nbias 220k
xmref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmout ib nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=32 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
rvcm_top vdd vcm 80k
rvcm_bottom vcm 0 80k
cvcm vcm 0 2p

* OTA, CMFB CLOSED AT SENSE AS IN THE FILTER
xdut vdd 0 inp inn outp outn vcm ib pd pd_b sense sense jb_ota

* LOADS
* 2 pF and two 20 kOhm branches on each output, ending at the next virtual grounds.
vground ground 0 {vdd/2}
cload_p outp 0 2p
cload_n outn 0 2p
rbranch_p1 outp ground 20k
rbranch_p2 outp ground 20k
rbranch_n1 outn ground 20k
rbranch_n2 outn ground 20k

* FEEDBACK, CLOSED AT DC AND OPEN IN THE AC SWEEP
lfeedback_p outp inn 1g
lfeedback_n outn inp 1g
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac 0.5 180
rsource_p drive_p coupled_p {rsource}
rsource_n drive_n coupled_n {rsource}
ccouple_p coupled_p inp 1
ccouple_n coupled_n inn 1

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(ib)

op
let out_cm = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&out_cm"

ac dec 20 10 1g
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_low find gain at=10
meas ac unity when gain=0 fall=1
let ugf_mhz = unity / 1e6
echo "dc_gain_db = $&gain_low"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
