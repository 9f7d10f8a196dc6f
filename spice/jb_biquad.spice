.subckt jb_biquad VDD VSS INP INN OUTP OUTN PD TEST QT CLK OSC

* CONTROL AND BIAS
xcontrol VDD VSS PD TEST CLK pd_i pd_b test_i test_b en en_b clk_cmp QT set2 set2_b cross cross_b en1 en1_b
+ jb_control
xbias VDD VSS pd_i pd_b ib1 ib2 vcm iref iref2 jb_bias

* INTEGRATORS
* Each OTA's INP pin takes the N-side virtual ground, so C1, RQ and the limiter run from OUT1P to VG1P.
xota1 VDD VSS vg1n vg1p out1p out1n vcm ib1 pd_i pd_b sense1 sense1 jb_ota
xota2 VDD VSS vg2n vg2p OUTP OUTN vcm ib2 pd_i pd_b sense2 sense2 jb_ota
xnetwork VDD VSS INP INN out1p out1n OUTP OUTN vg1p vg1n vg2p vg2n cross cross_b set2 set2_b en1 en1_b iref iref2
+ en en_b jb_network

* COMPARATOR
xcomparator VDD VSS OUTP OUTN clk_cmp en OSC jb_comparator
cwire_clk_cmp clk_cmp VSS 20f

.ends jb_biquad
