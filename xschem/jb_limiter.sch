v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -440 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VGP}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VGN}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=EN}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=EN_B}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=IREF}
T {CURRENT COPIES} 0 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPIN L=2 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=IREF}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {IREF in, 2 um fingers, 5:2 to each copy} 60 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPSW L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 420 -270 0 1 {name=l7 lab=IREF}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=VDD}
T {copies off while EN low} 460 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPNC L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 820 -270 0 1 {name=l11 lab=VBNL}
C {lab_pin.sym} 820 -300 0 1 {name=l12 lab=VDD}
T {1 uA to MNIN} 860 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNIN L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l13 lab=VBNL}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=VBNL}
C {lab_pin.sym} 20 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l16 lab=VSS}
T {sink master, 2 um fingers} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MNSW L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l17 lab=VBNL}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=EN_B}
C {lab_pin.sym} 420 -70 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l20 lab=VSS}
T {sinks off while EN low} 460 -120 0 0 0.2 0.2 {}
T {THRESHOLD DIVIDER} 1200 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=RD1 W=1.41 L=85.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1200 -270 0 1 {name=l22 lab=TOP1}
C {lab_pin.sym} 1180 -300 0 0 {name=l23 lab=VSS}
T {20 kOhm unit as in RX, 7.5 uA in all} 1210 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -300 0 0 {name=RD2 W=1.41 L=85.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -330 0 1 {name=l24 lab=TOP1}
C {lab_pin.sym} 1300 -270 0 1 {name=l25 lab=TOP2}
C {lab_pin.sym} 1280 -300 0 0 {name=l26 lab=VSS}
T {as RD1} 1310 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -300 0 0 {name=RD3 W=1.41 L=85.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -330 0 1 {name=l27 lab=TOP2}
C {lab_pin.sym} 1400 -270 0 1 {name=l28 lab=TOP3}
C {lab_pin.sym} 1380 -300 0 0 {name=l29 lab=VSS}
T {as RD1} 1410 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -300 0 0 {name=RD4 W=1.41 L=85.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -330 0 1 {name=l30 lab=TOP3}
C {lab_pin.sym} 1500 -270 0 1 {name=l31 lab=TOP4}
C {lab_pin.sym} 1480 -300 0 0 {name=l32 lab=VSS}
T {as RD1} 1510 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -300 0 0 {name=RD5 W=1.41 L=85.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -330 0 1 {name=l33 lab=TOP4}
C {lab_pin.sym} 1600 -270 0 1 {name=l34 lab=VH}
C {lab_pin.sym} 1580 -300 0 0 {name=l35 lab=VSS}
T {as RD1} 1610 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -300 0 0 {name=RD6 W=1.41 L=85.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -330 0 1 {name=l36 lab=VH}
C {lab_pin.sym} 1700 -270 0 1 {name=l37 lab=VMID}
C {lab_pin.sym} 1680 -300 0 0 {name=l38 lab=VSS}
T {as RD1} 1710 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -300 0 0 {name=RD7 W=1.41 L=85.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -330 0 1 {name=l39 lab=VMID}
C {lab_pin.sym} 1800 -270 0 1 {name=l40 lab=DIVM}
C {lab_pin.sym} 1780 -300 0 0 {name=l41 lab=VSS}
T {as RD1} 1810 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -300 0 0 {name=MNDIV L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 1 {name=l42 lab=DIVM}
C {lab_pin.sym} 1880 -300 0 0 {name=l43 lab=EN}
C {lab_pin.sym} 1920 -270 0 1 {name=l44 lab=VL}
C {lab_pin.sym} 1920 -300 0 1 {name=l45 lab=VSS}
T {standard Vt, Ron under 2% of one unit} 1960 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -300 0 0 {name=RD8 W=1.41 L=85.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -330 0 1 {name=l46 lab=VL}
C {lab_pin.sym} 2200 -270 0 1 {name=l47 lab=BOTTOM1}
C {lab_pin.sym} 2180 -300 0 0 {name=l48 lab=VSS}
T {as RD1} 2210 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 -300 0 0 {name=RD9 W=1.41 L=85.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -330 0 1 {name=l49 lab=BOTTOM1}
C {lab_pin.sym} 2300 -270 0 1 {name=l50 lab=BOTTOM2}
C {lab_pin.sym} 2280 -300 0 0 {name=l51 lab=VSS}
T {as RD1} 2310 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -300 0 0 {name=RD10 W=1.41 L=85.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -330 0 1 {name=l52 lab=BOTTOM2}
C {lab_pin.sym} 2400 -270 0 1 {name=l53 lab=BOTTOM3}
C {lab_pin.sym} 2380 -300 0 0 {name=l54 lab=VSS}
T {as RD1} 2410 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 -300 0 0 {name=RD11 W=1.41 L=85.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -330 0 1 {name=l55 lab=BOTTOM3}
C {lab_pin.sym} 2500 -270 0 1 {name=l56 lab=BOTTOM4}
C {lab_pin.sym} 2480 -300 0 0 {name=l57 lab=VSS}
T {as RD1} 2510 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -300 0 0 {name=RD12 W=1.41 L=85.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -330 0 1 {name=l58 lab=BOTTOM4}
C {lab_pin.sym} 2600 -270 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2580 -300 0 0 {name=l60 lab=VSS}
T {as RD1} 2610 -260 0 0 0.2 0.2 {}
T {VH = 7/12 VDD, VMID = VDD/2, VL = 5/12 VDD. With EN low VH and VMID rest at VDD and VL at VSS, so no replica\\nor cascode sees a voltage, and the only path across the supply is MNDIV, which is off and standard Vt.} 1200 -200 0 0 0.2 0.2 {}
T {PMOS REPLICA} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPH L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l62 lab=IREF}
C {lab_pin.sym} 20 130 0 1 {name=l63 lab=VH}
C {lab_pin.sym} 20 100 0 1 {name=l64 lab=VDD}
T {feeds IREF into VH} 60 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MRP L=1 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l65 lab=VH}
C {lab_pin.sym} 380 100 0 0 {name=l66 lab=GP}
C {lab_pin.sym} 420 130 0 1 {name=l67 lab=DP}
C {lab_pin.sym} 420 100 0 1 {name=l68 lab=VDD}
T {same fingers as the limiter PMOS} 460 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MCP L=0.5 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l69 lab=DP}
C {lab_pin.sym} 780 100 0 0 {name=l70 lab=VCP}
C {lab_pin.sym} 820 130 0 1 {name=l71 lab=GP}
C {lab_pin.sym} 820 100 0 1 {name=l72 lab=VDD}
T {holds DP at VMID} 860 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNG L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l73 lab=GP}
C {lab_pin.sym} 1180 100 0 0 {name=l74 lab=VBNL}
C {lab_pin.sym} 1220 130 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l76 lab=VSS}
T {sets the replica current} 1260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MPOFF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1580 100 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 1620 130 0 1 {name=l79 lab=GP}
C {lab_pin.sym} 1620 100 0 1 {name=l80 lab=VDD}
T {GP to VDD while off} 1660 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MBP L=0.5 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l81 lab=VMID}
C {lab_pin.sym} 780 300 0 0 {name=l82 lab=VCP}
C {lab_pin.sym} 820 330 0 1 {name=l83 lab=VCP}
C {lab_pin.sym} 820 300 0 1 {name=l84 lab=VDD}
T {matches MCP, L 0.5 for VCP headroom} 860 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNC L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l85 lab=VCP}
C {lab_pin.sym} 1180 300 0 0 {name=l86 lab=VBNL}
C {lab_pin.sym} 1220 330 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l88 lab=VSS}
T {bias of MBP} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MPCOFF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l90 lab=EN}
C {lab_pin.sym} 1620 330 0 1 {name=l91 lab=VCP}
C {lab_pin.sym} 1620 300 0 1 {name=l92 lab=VDD}
T {VCP to VDD while off} 1660 315 0 0 0.2 0.2 {}
T {MCP and MBP carry equal currents from equal sources, so the replica's drain DP sits at VMID and its VSD is VH - VMID,\\nas the limiter's is at the knee. As a plain diode the replica saw about 0.5 V more, and drain-induced\\nthreshold shift took 21% off the knee current at tt.} 0 380 0 0 0.2 0.2 {}
T {NMOS REPLICA} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MPG L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} -20 560 0 0 {name=l94 lab=IREF}
C {lab_pin.sym} 20 590 0 1 {name=l95 lab=GN}
C {lab_pin.sym} 20 560 0 1 {name=l96 lab=VDD}
T {sets the replica current} 60 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 560 0 0 {name=MRN L=1 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l97 lab=DN}
C {lab_pin.sym} 380 560 0 0 {name=l98 lab=GN}
C {lab_pin.sym} 420 590 0 1 {name=l99 lab=VL}
C {lab_pin.sym} 420 560 0 1 {name=l100 lab=VSS}
T {same fingers as the limiter NMOS} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 560 0 0 {name=MCN L=0.5 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l101 lab=GN}
C {lab_pin.sym} 780 560 0 0 {name=l102 lab=VCN}
C {lab_pin.sym} 820 590 0 1 {name=l103 lab=DN}
C {lab_pin.sym} 820 560 0 1 {name=l104 lab=VSS}
T {holds DN at VMID} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=MNL L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l105 lab=VL}
C {lab_pin.sym} 1180 560 0 0 {name=l106 lab=VBNL}
C {lab_pin.sym} 1220 590 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 560 0 1 {name=l108 lab=VSS}
T {takes IREF out of VL} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 560 0 0 {name=MNOFF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=l109 lab=GN}
C {lab_pin.sym} 1580 560 0 0 {name=l110 lab=EN_B}
C {lab_pin.sym} 1620 590 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1620 560 0 1 {name=l112 lab=VSS}
T {GN to VSS while off} 1660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 760 0 0 {name=MBN L=0.5 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 730 0 1 {name=l113 lab=VCN}
C {lab_pin.sym} 780 760 0 0 {name=l114 lab=VCN}
C {lab_pin.sym} 820 790 0 1 {name=l115 lab=VMID}
C {lab_pin.sym} 820 760 0 1 {name=l116 lab=VSS}
T {matches MCN} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 760 0 0 {name=MPC L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 730 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1180 760 0 0 {name=l118 lab=IREF}
C {lab_pin.sym} 1220 790 0 1 {name=l119 lab=VCN}
C {lab_pin.sym} 1220 760 0 1 {name=l120 lab=VDD}
T {bias of MBN} 1260 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 760 0 0 {name=MPCNOFF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 730 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1580 760 0 0 {name=l122 lab=EN}
C {lab_pin.sym} 1620 790 0 1 {name=l123 lab=VCN}
C {lab_pin.sym} 1620 760 0 1 {name=l124 lab=VDD}
T {VCN to VDD while off} 1660 775 0 0 0.2 0.2 {}
T {Every PMOS well is at VDD. MBP draws from VMID what MBN returns, so the divider carries neither.} 0 840 0 0 0.2 0.2 {}
T {LIMITER, OUT TO THE VIRTUAL GROUND ON THE SAME SIDE} 0 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MLPP L=1 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l125 lab=OUTP}
C {lab_pin.sym} -20 1040 0 0 {name=l126 lab=GP}
C {lab_pin.sym} 20 1070 0 1 {name=l127 lab=VGP}
C {lab_pin.sym} 20 1040 0 1 {name=l128 lab=VDD}
T {W/L 40, weak inversion at the knee} 60 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1240 0 0 {name=MLNP L=1 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=l129 lab=VGP}
C {lab_pin.sym} -20 1240 0 0 {name=l130 lab=GN}
C {lab_pin.sym} 20 1270 0 1 {name=l131 lab=OUTP}
C {lab_pin.sym} 20 1240 0 1 {name=l132 lab=VSS}
T {W/L 40, weak inversion at the knee} 60 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1040 0 0 {name=MLPN L=1 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l133 lab=OUTN}
C {lab_pin.sym} 380 1040 0 0 {name=l134 lab=GP}
C {lab_pin.sym} 420 1070 0 1 {name=l135 lab=VGN}
C {lab_pin.sym} 420 1040 0 1 {name=l136 lab=VDD}
T {as MLPP} 460 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1240 0 0 {name=MLNN L=1 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1210 0 1 {name=l137 lab=VGN}
C {lab_pin.sym} 380 1240 0 0 {name=l138 lab=GN}
C {lab_pin.sym} 420 1270 0 1 {name=l139 lab=OUTN}
C {lab_pin.sym} 420 1240 0 1 {name=l140 lab=VSS}
T {as MLNP} 460 1220 0 0 0.2 0.2 {}
