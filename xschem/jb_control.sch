v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -340 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=PD}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=TEST}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=CLK}
C {opin.sym} -400 -150 0 0 {name=p6 lab=PD_I}
C {opin.sym} -400 -120 0 0 {name=p7 lab=PD_B}
C {opin.sym} -400 -90 0 0 {name=p8 lab=TEST_I}
C {opin.sym} -400 -60 0 0 {name=p9 lab=TEST_B}
C {opin.sym} -400 -30 0 0 {name=p10 lab=EN}
C {opin.sym} -400 0 0 0 {name=p11 lab=EN_B}
C {opin.sym} -400 30 0 0 {name=p12 lab=CLK_CMP}
C {ipin.sym} -400 60 0 0 {name=p13 lab=QT}
C {opin.sym} -400 90 0 0 {name=p14 lab=SET2}
C {opin.sym} -400 120 0 0 {name=p15 lab=SET2_B}
C {opin.sym} -400 150 0 0 {name=p16 lab=CROSS}
C {opin.sym} -400 180 0 0 {name=p17 lab=CROSS_B}
C {opin.sym} -400 210 0 0 {name=p18 lab=EN1}
C {opin.sym} -400 240 0 0 {name=p19 lab=EN1_B}
T {Every device is standard Vt, so the block leaks little in power-down while CLK still runs.\\nThe gate's latch is transparent while CLK is low, so the gated clock can only start or stop\\nwith a whole pulse. EN is asynchronous to CLK, so an EN edge within about 0.1 ns of a CLK\\nrising edge can still shorten that one pulse.} -400 80 0 0 0.2 0.2 {}
T {PD AND TEST BUFFERS} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=PD_B}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
T {minimum} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 20 -50 0 1 {name=l7 lab=PD_B}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=VDD}
T {twice the NMOS} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=PD_I}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=PD_B}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=VSS}
T {minimum} 360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 -80 0 0 {name=l14 lab=PD_B}
C {lab_pin.sym} 320 -50 0 1 {name=l15 lab=PD_I}
C {lab_pin.sym} 320 -80 0 1 {name=l16 lab=VDD}
T {twice the NMOS} 360 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=TEST_B}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=TEST}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=VSS}
T {minimum} 660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -80 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 580 -80 0 0 {name=l22 lab=TEST}
C {lab_pin.sym} 620 -50 0 1 {name=l23 lab=TEST_B}
C {lab_pin.sym} 620 -80 0 1 {name=l24 lab=VDD}
T {twice the NMOS} 660 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l25 lab=TEST_I}
C {lab_pin.sym} 880 -200 0 0 {name=l26 lab=TEST_B}
C {lab_pin.sym} 920 -170 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 -200 0 1 {name=l28 lab=VSS}
T {minimum} 960 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -80 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -110 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 880 -80 0 0 {name=l30 lab=TEST_B}
C {lab_pin.sym} 920 -50 0 1 {name=l31 lab=TEST_I}
C {lab_pin.sym} 920 -80 0 1 {name=l32 lab=VDD}
T {twice the NMOS} 960 -100 0 0 0.2 0.2 {}
T {ENABLE, TEST AND NOT PD} 1200 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l33 lab=EN_B}
C {lab_pin.sym} 1180 -200 0 0 {name=l34 lab=TEST_I}
C {lab_pin.sym} 1220 -170 0 1 {name=l35 lab=ENABLE_STACK}
C {lab_pin.sym} 1220 -200 0 1 {name=l36 lab=VSS}
T {series pair, double width} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -80 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l37 lab=ENABLE_STACK}
C {lab_pin.sym} 1180 -80 0 0 {name=l38 lab=PD_B}
C {lab_pin.sym} 1220 -50 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 -80 0 1 {name=l40 lab=VSS}
T {series pair, double width} 1260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l42 lab=TEST_I}
C {lab_pin.sym} 1220 130 0 1 {name=l43 lab=EN_B}
C {lab_pin.sym} 1220 100 0 1 {name=l44 lab=VDD}
T {as an inverter's PMOS} 1260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 220 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1180 220 0 0 {name=l46 lab=PD_B}
C {lab_pin.sym} 1220 250 0 1 {name=l47 lab=EN_B}
C {lab_pin.sym} 1220 220 0 1 {name=l48 lab=VDD}
T {as an inverter's PMOS} 1260 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l49 lab=EN}
C {lab_pin.sym} 1480 -200 0 0 {name=l50 lab=EN_B}
C {lab_pin.sym} 1520 -170 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1520 -200 0 1 {name=l52 lab=VSS}
T {minimum} 1560 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -80 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -110 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1480 -80 0 0 {name=l54 lab=EN_B}
C {lab_pin.sym} 1520 -50 0 1 {name=l55 lab=EN}
C {lab_pin.sym} 1520 -80 0 1 {name=l56 lab=VDD}
T {twice the NMOS} 1560 -100 0 0 0.2 0.2 {}
T {CLOCK BUFFER} 0 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l57 lab=CLK_B}
C {lab_pin.sym} -20 500 0 0 {name=l58 lab=CLK}
C {lab_pin.sym} 20 530 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l60 lab=VSS}
T {minimum, runs in power-down} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 620 0 0 {name=l62 lab=CLK}
C {lab_pin.sym} 20 650 0 1 {name=l63 lab=CLK_B}
C {lab_pin.sym} 20 620 0 1 {name=l64 lab=VDD}
T {twice the NMOS} 60 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l65 lab=CLK_D}
C {lab_pin.sym} 280 500 0 0 {name=l66 lab=CLK_B}
C {lab_pin.sym} 320 530 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l68 lab=VSS}
T {minimum} 360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 620 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 590 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 280 620 0 0 {name=l70 lab=CLK_B}
C {lab_pin.sym} 320 650 0 1 {name=l71 lab=CLK_D}
C {lab_pin.sym} 320 620 0 1 {name=l72 lab=VDD}
T {twice the NMOS} 360 600 0 0 0.2 0.2 {}
T {ENABLE LATCH, OPEN WHILE CLK IS LOW} 600 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l73 lab=EN}
C {lab_pin.sym} 580 500 0 0 {name=l74 lab=CLK_B}
C {lab_pin.sym} 620 530 0 1 {name=l75 lab=LATCH_D}
C {lab_pin.sym} 620 500 0 1 {name=l76 lab=VSS}
T {input gate} 660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 620 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 590 0 1 {name=l77 lab=EN}
C {lab_pin.sym} 580 620 0 0 {name=l78 lab=CLK_D}
C {lab_pin.sym} 620 650 0 1 {name=l79 lab=LATCH_D}
C {lab_pin.sym} 620 620 0 1 {name=l80 lab=VDD}
T {input gate} 660 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l81 lab=LATCH_QB}
C {lab_pin.sym} 880 500 0 0 {name=l82 lab=LATCH_D}
C {lab_pin.sym} 920 530 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l84 lab=VSS}
T {minimum} 960 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 620 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 590 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 880 620 0 0 {name=l86 lab=LATCH_D}
C {lab_pin.sym} 920 650 0 1 {name=l87 lab=LATCH_QB}
C {lab_pin.sym} 920 620 0 1 {name=l88 lab=VDD}
T {twice the NMOS} 960 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l89 lab=LATCH_Q}
C {lab_pin.sym} 1180 500 0 0 {name=l90 lab=LATCH_QB}
C {lab_pin.sym} 1220 530 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l92 lab=VSS}
T {minimum} 1260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 620 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 590 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1180 620 0 0 {name=l94 lab=LATCH_QB}
C {lab_pin.sym} 1220 650 0 1 {name=l95 lab=LATCH_Q}
C {lab_pin.sym} 1220 620 0 1 {name=l96 lab=VDD}
T {twice the NMOS} 1260 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l97 lab=LATCH_Q}
C {lab_pin.sym} 1480 500 0 0 {name=l98 lab=CLK_D}
C {lab_pin.sym} 1520 530 0 1 {name=l99 lab=LATCH_D}
C {lab_pin.sym} 1520 500 0 1 {name=l100 lab=VSS}
T {keeper gate, closed while CLK is high} 1560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 620 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 590 0 1 {name=l101 lab=LATCH_Q}
C {lab_pin.sym} 1480 620 0 0 {name=l102 lab=CLK_B}
C {lab_pin.sym} 1520 650 0 1 {name=l103 lab=LATCH_D}
C {lab_pin.sym} 1520 620 0 1 {name=l104 lab=VDD}
T {keeper gate} 1560 600 0 0 0.2 0.2 {}
T {GATED CLOCK, CLK AND LATCHED ENABLE} 1800 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l105 lab=GATE_B}
C {lab_pin.sym} 1780 500 0 0 {name=l106 lab=CLK_D}
C {lab_pin.sym} 1820 530 0 1 {name=l107 lab=GATE_STACK}
C {lab_pin.sym} 1820 500 0 1 {name=l108 lab=VSS}
T {series pair, double width} 1860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 620 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 590 0 1 {name=l109 lab=GATE_STACK}
C {lab_pin.sym} 1780 620 0 0 {name=l110 lab=LATCH_Q}
C {lab_pin.sym} 1820 650 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1820 620 0 1 {name=l112 lab=VSS}
T {series pair, double width} 1860 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2080 500 0 0 {name=l114 lab=CLK_D}
C {lab_pin.sym} 2120 530 0 1 {name=l115 lab=GATE_B}
C {lab_pin.sym} 2120 500 0 1 {name=l116 lab=VDD}
T {as an inverter's PMOS} 2160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 620 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 590 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2080 620 0 0 {name=l118 lab=LATCH_Q}
C {lab_pin.sym} 2120 650 0 1 {name=l119 lab=GATE_B}
C {lab_pin.sym} 2120 620 0 1 {name=l120 lab=VDD}
T {as an inverter's PMOS} 2160 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=M31 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l121 lab=CLK_CMP}
C {lab_pin.sym} 2380 500 0 0 {name=l122 lab=GATE_B}
C {lab_pin.sym} 2420 530 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2420 500 0 1 {name=l124 lab=VSS}
T {drives the comparator clock and its wire} 2460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 620 0 0 {name=M32 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 590 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2380 620 0 0 {name=l126 lab=GATE_B}
C {lab_pin.sym} 2420 650 0 1 {name=l127 lab=CLK_CMP}
C {lab_pin.sym} 2420 620 0 1 {name=l128 lab=VDD}
T {twice the NMOS} 2460 600 0 0 0.2 0.2 {}
T {QT BUFFER} 0 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l129 lab=QT_B}
C {lab_pin.sym} -20 900 0 0 {name=l130 lab=QT}
C {lab_pin.sym} 20 930 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l132 lab=VSS}
T {minimum} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} -20 1020 0 0 {name=l134 lab=QT}
C {lab_pin.sym} 20 1050 0 1 {name=l135 lab=QT_B}
C {lab_pin.sym} 20 1020 0 1 {name=l136 lab=VDD}
T {twice the NMOS} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l137 lab=QT_I}
C {lab_pin.sym} 280 900 0 0 {name=l138 lab=QT_B}
C {lab_pin.sym} 320 930 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 320 900 0 1 {name=l140 lab=VSS}
T {minimum} 360 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1020 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 990 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 280 1020 0 0 {name=l142 lab=QT_B}
C {lab_pin.sym} 320 1050 0 1 {name=l143 lab=QT_I}
C {lab_pin.sym} 320 1020 0 1 {name=l144 lab=VDD}
T {twice the NMOS} 360 1000 0 0 0.2 0.2 {}
T {SETTING 2, TEST AND QT AND NOT PD} 600 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M37 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l145 lab=SET2_B}
C {lab_pin.sym} 580 900 0 0 {name=l146 lab=TEST_I}
C {lab_pin.sym} 620 930 0 1 {name=l147 lab=SET2_STACK1}
C {lab_pin.sym} 620 900 0 1 {name=l148 lab=VSS}
T {series three, triple width} 660 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1020 0 0 {name=M38 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 990 0 1 {name=l149 lab=SET2_STACK1}
C {lab_pin.sym} 580 1020 0 0 {name=l150 lab=QT_I}
C {lab_pin.sym} 620 1050 0 1 {name=l151 lab=SET2_STACK2}
C {lab_pin.sym} 620 1020 0 1 {name=l152 lab=VSS}
T {series three, triple width} 660 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1140 0 0 {name=M39 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1110 0 1 {name=l153 lab=SET2_STACK2}
C {lab_pin.sym} 580 1140 0 0 {name=l154 lab=PD_B}
C {lab_pin.sym} 620 1170 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 620 1140 0 1 {name=l156 lab=VSS}
T {series three, triple width} 660 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 880 900 0 0 {name=l158 lab=TEST_I}
C {lab_pin.sym} 920 930 0 1 {name=l159 lab=SET2_B}
C {lab_pin.sym} 920 900 0 1 {name=l160 lab=VDD}
T {as an inverter's PMOS} 960 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1020 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 990 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 880 1020 0 0 {name=l162 lab=QT_I}
C {lab_pin.sym} 920 1050 0 1 {name=l163 lab=SET2_B}
C {lab_pin.sym} 920 1020 0 1 {name=l164 lab=VDD}
T {as an inverter's PMOS} 960 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1140 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1110 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 880 1140 0 0 {name=l166 lab=PD_B}
C {lab_pin.sym} 920 1170 0 1 {name=l167 lab=SET2_B}
C {lab_pin.sym} 920 1140 0 1 {name=l168 lab=VDD}
T {as an inverter's PMOS} 960 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l169 lab=SET2}
C {lab_pin.sym} 1180 900 0 0 {name=l170 lab=SET2_B}
C {lab_pin.sym} 1220 930 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l172 lab=VSS}
T {minimum} 1260 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1020 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 990 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 1180 1020 0 0 {name=l174 lab=SET2_B}
C {lab_pin.sym} 1220 1050 0 1 {name=l175 lab=SET2}
C {lab_pin.sym} 1220 1020 0 1 {name=l176 lab=VDD}
T {twice the NMOS} 1260 1000 0 0 0.2 0.2 {}
T {CROSSED RESISTOR, TEST AND NOT SETTING 2} 1500 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l177 lab=CROSS_B}
C {lab_pin.sym} 1480 900 0 0 {name=l178 lab=TEST_I}
C {lab_pin.sym} 1520 930 0 1 {name=l179 lab=CROSS_STACK}
C {lab_pin.sym} 1520 900 0 1 {name=l180 lab=VSS}
T {series pair, double width} 1560 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1020 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 990 0 1 {name=l181 lab=CROSS_STACK}
C {lab_pin.sym} 1480 1020 0 0 {name=l182 lab=SET2_B}
C {lab_pin.sym} 1520 1050 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1520 1020 0 1 {name=l184 lab=VSS}
T {series pair, double width} 1560 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1140 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1110 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 1480 1140 0 0 {name=l186 lab=TEST_I}
C {lab_pin.sym} 1520 1170 0 1 {name=l187 lab=CROSS_B}
C {lab_pin.sym} 1520 1140 0 1 {name=l188 lab=VDD}
T {as an inverter's PMOS} 1560 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1260 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 1480 1260 0 0 {name=l190 lab=SET2_B}
C {lab_pin.sym} 1520 1290 0 1 {name=l191 lab=CROSS_B}
C {lab_pin.sym} 1520 1260 0 1 {name=l192 lab=VDD}
T {as an inverter's PMOS} 1560 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l193 lab=CROSS}
C {lab_pin.sym} 1780 900 0 0 {name=l194 lab=CROSS_B}
C {lab_pin.sym} 1820 930 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1820 900 0 1 {name=l196 lab=VSS}
T {minimum} 1860 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1020 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 990 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1780 1020 0 0 {name=l198 lab=CROSS_B}
C {lab_pin.sym} 1820 1050 0 1 {name=l199 lab=CROSS}
C {lab_pin.sym} 1820 1020 0 1 {name=l200 lab=VDD}
T {twice the NMOS} 1860 1000 0 0 0.2 0.2 {}
T {FIRST LIMITER, ENABLE AND NOT SETTING 2} 2100 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l201 lab=EN1_B}
C {lab_pin.sym} 2080 900 0 0 {name=l202 lab=EN}
C {lab_pin.sym} 2120 930 0 1 {name=l203 lab=EN1_STACK}
C {lab_pin.sym} 2120 900 0 1 {name=l204 lab=VSS}
T {series pair, double width} 2160 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1020 0 0 {name=M52 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 990 0 1 {name=l205 lab=EN1_STACK}
C {lab_pin.sym} 2080 1020 0 0 {name=l206 lab=SET2_B}
C {lab_pin.sym} 2120 1050 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 2120 1020 0 1 {name=l208 lab=VSS}
T {series pair, double width} 2160 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1140 0 0 {name=M53 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1110 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 2080 1140 0 0 {name=l210 lab=EN}
C {lab_pin.sym} 2120 1170 0 1 {name=l211 lab=EN1_B}
C {lab_pin.sym} 2120 1140 0 1 {name=l212 lab=VDD}
T {as an inverter's PMOS} 2160 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1260 0 0 {name=M54 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 2080 1260 0 0 {name=l214 lab=SET2_B}
C {lab_pin.sym} 2120 1290 0 1 {name=l215 lab=EN1_B}
C {lab_pin.sym} 2120 1260 0 1 {name=l216 lab=VDD}
T {as an inverter's PMOS} 2160 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l217 lab=EN1}
C {lab_pin.sym} 2380 900 0 0 {name=l218 lab=EN1_B}
C {lab_pin.sym} 2420 930 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 2420 900 0 1 {name=l220 lab=VSS}
T {minimum} 2460 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1020 0 0 {name=M56 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 990 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 2380 1020 0 0 {name=l222 lab=EN1_B}
C {lab_pin.sym} 2420 1050 0 1 {name=l223 lab=EN1}
C {lab_pin.sym} 2420 1020 0 1 {name=l224 lab=VDD}
T {twice the NMOS} 2460 1000 0 0 0.2 0.2 {}
T {QT acts only with TEST high and PD low. The switches follow TEST and SET2 and not PD, so every node of the network keeps a DC path to the input in power-down.} 0 1300 0 0 0.2 0.2 {}
