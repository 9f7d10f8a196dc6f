* jasper-biquad resistor unit: resistance of one network unit and one RX segment over temperature
.param unit_width=2.85 unit_length=16.32 segment_width=1.41 segment_length=85.65

* ENDS AT VDD/2 AND 10 MV ABOVE, BODY AT VSS, AS IN THE NETWORK
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vhigh high 0 {vdd/2+0.01}
vsense_unit unit_b mid 0
vsense_segment segment_b mid 0
xunit high unit_b 0 sky130_fd_pr__res_high_po W={unit_width} L={unit_length} mult=1 m=1
xsegment high segment_b 0 sky130_fd_pr__res_high_po W={segment_width} L={segment_length} mult=1 m=1

* SIZES AS VOLTAGES, SO THAT THE RUN PRINTS WHAT IT SIMULATED
vunit_width unit_width 0 {unit_width}
vunit_length unit_length 0 {unit_length}
vsegment_width segment_width 0 {segment_width}
vsegment_length segment_length 0 {segment_length}

.control
set num_threads=1
op
let unit_ohm = 0.01 / i(vsense_unit)
let segment_ohm = 0.01 / i(vsense_segment)
echo "unit_ohm = $&unit_ohm"
echo "segment_ohm = $&segment_ohm"
let unit_width_um = v(unit_width)
let unit_length_um = v(unit_length)
let segment_width_um = v(segment_width)
let segment_length_um = v(segment_length)
echo "unit_width_um = $&unit_width_um"
echo "unit_length_um = $&unit_length_um"
echo "segment_width_um = $&segment_width_um"
echo "segment_length_um = $&segment_length_um"
.endc
.end
