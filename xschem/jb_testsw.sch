v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -340 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=CROSS}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=CROSS_B}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VG1P}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VG1N}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VG2P}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=VG2N}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=RQP}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=RQN}
C {iopin.sym} -400 0 0 0 {name=p11 lab=RXP}
C {iopin.sym} -400 30 0 0 {name=p12 lab=RXN}
C {iopin.sym} -400 60 0 0 {name=p13 lab=R1P}
C {iopin.sym} -400 90 0 0 {name=p14 lab=R1N}
C {iopin.sym} -400 120 0 0 {name=p15 lab=R2P}
C {iopin.sym} -400 150 0 0 {name=p16 lab=R2N}
C {iopin.sym} -400 180 0 0 {name=p17 lab=R3P}
C {iopin.sym} -400 210 0 0 {name=p18 lab=R3N}
C {ipin.sym} -400 240 0 0 {name=p19 lab=SET2}
C {ipin.sym} -400 270 0 0 {name=p20 lab=SET2_B}
C {iopin.sym} -400 300 0 0 {name=p21 lab=RYP}
C {iopin.sym} -400 330 0 0 {name=p22 lab=RYN}
C {iopin.sym} -400 360 0 0 {name=p23 lab=RX2P}
C {iopin.sym} -400 390 0 0 {name=p24 lab=RX2N}
C {ipin.sym} -400 420 0 0 {name=p25 lab=EN}
C {ipin.sym} -400 450 0 0 {name=p26 lab=EN_B}
T {Every switch sits at a virtual ground, which follows the input common mode, 0.71 to 0.91 V at ss_cold. The NMOS carries the low end and the PMOS the high end, so both were sized at ss_cold for Ron near 0.5% of the branch. The branch widths scale as 1/R, so Ron/R is equal in RQ, RY, R1, R2 and R3 and Q does not move with Ron. The damping switch is on in filter mode and in setting 2, so the Q screen reads it.} -400 500 0 0 0.2 0.2 {}
T {DAMPING SWITCH, FILTER MODE AND SETTING 2} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M1 L=0.15 W=260 nf=52 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=RQP}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=CROSS_B}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VG1P}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
T {under 0.5% of RQ at ss_cold} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -80 0 0 {name=M2 L=0.35 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=RQP}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=CROSS}
C {lab_pin.sym} 20 -50 0 1 {name=l7 lab=VG1P}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=VDD}
T {carries the high input common mode} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=M3 L=0.15 W=260 nf=52 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=RQN}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=CROSS_B}
C {lab_pin.sym} 20 90 0 1 {name=l11 lab=VG1N}
C {lab_pin.sym} 20 60 0 1 {name=l12 lab=VSS}
T {as M1} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 180 0 0 {name=M4 L=0.35 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l13 lab=RQN}
C {lab_pin.sym} -20 180 0 0 {name=l14 lab=CROSS}
C {lab_pin.sym} 20 210 0 1 {name=l15 lab=VG1N}
C {lab_pin.sym} 20 180 0 1 {name=l16 lab=VDD}
T {as M2} 60 160 0 0 0.2 0.2 {}
T {CROSSED SWITCH, SETTING 1} 400 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M5 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l17 lab=RXP}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=CROSS}
C {lab_pin.sym} 420 -170 0 1 {name=l19 lab=VG1P}
C {lab_pin.sym} 420 -200 0 1 {name=l20 lab=VSS}
T {0.6 to 0.7% of RX at ss_cold} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -80 0 0 {name=M6 L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -110 0 1 {name=l21 lab=RXP}
C {lab_pin.sym} 380 -80 0 0 {name=l22 lab=CROSS_B}
C {lab_pin.sym} 420 -50 0 1 {name=l23 lab=VG1P}
C {lab_pin.sym} 420 -80 0 1 {name=l24 lab=VDD}
T {small, RX is not critical} 460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 60 0 0 {name=M7 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l25 lab=RXN}
C {lab_pin.sym} 380 60 0 0 {name=l26 lab=CROSS}
C {lab_pin.sym} 420 90 0 1 {name=l27 lab=VG1N}
C {lab_pin.sym} 420 60 0 1 {name=l28 lab=VSS}
T {as M5} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 180 0 0 {name=M8 L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l29 lab=RXN}
C {lab_pin.sym} 380 180 0 0 {name=l30 lab=CROSS_B}
C {lab_pin.sym} 420 210 0 1 {name=l31 lab=VG1N}
C {lab_pin.sym} 420 180 0 1 {name=l32 lab=VDD}
T {as M6} 460 160 0 0 0.2 0.2 {}
T {INPUT SWITCHES, OPEN IN TEST MODE} 800 -340 0 0 0.3 0.3 {}
T {R1 opens with EN (TEST and not PD), so neither test setting depends on the driving stage. It stays closed in power-down, where the network rests at the input common mode through it.} 800 -300 0 0 0.2 0.2 {}
T {REPLICA SWITCHES, ALWAYS ON} 1200 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=M9 L=0.15 W=182 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l33 lab=R1P}
C {lab_pin.sym} 780 -200 0 0 {name=l34 lab=EN_B}
C {lab_pin.sym} 820 -170 0 1 {name=l35 lab=VG1P}
C {lab_pin.sym} 820 -200 0 1 {name=l36 lab=VSS}
T {0.70 of M1, as R/RQ} 860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -80 0 0 {name=M10 L=0.35 W=70 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l37 lab=R1P}
C {lab_pin.sym} 780 -80 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 820 -50 0 1 {name=l39 lab=VG1P}
C {lab_pin.sym} 820 -80 0 1 {name=l40 lab=VDD}
T {0.70 of M2} 860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 60 0 0 {name=M11 L=0.15 W=182 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l41 lab=R1N}
C {lab_pin.sym} 780 60 0 0 {name=l42 lab=EN_B}
C {lab_pin.sym} 820 90 0 1 {name=l43 lab=VG1N}
C {lab_pin.sym} 820 60 0 1 {name=l44 lab=VSS}
T {as M9} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 180 0 0 {name=M12 L=0.35 W=70 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=l45 lab=R1N}
C {lab_pin.sym} 780 180 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 820 210 0 1 {name=l47 lab=VG1N}
C {lab_pin.sym} 820 180 0 1 {name=l48 lab=VDD}
T {as M10} 860 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=M13 L=0.15 W=182 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l49 lab=R2P}
C {lab_pin.sym} 1180 -200 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1220 -170 0 1 {name=l51 lab=VG1P}
C {lab_pin.sym} 1220 -200 0 1 {name=l52 lab=VSS}
T {as M9} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -80 0 0 {name=M14 L=0.35 W=70 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l53 lab=R2P}
C {lab_pin.sym} 1180 -80 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1220 -50 0 1 {name=l55 lab=VG1P}
C {lab_pin.sym} 1220 -80 0 1 {name=l56 lab=VDD}
T {as M10} 1260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 60 0 0 {name=M15 L=0.15 W=182 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l57 lab=R2N}
C {lab_pin.sym} 1180 60 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1220 90 0 1 {name=l59 lab=VG1N}
C {lab_pin.sym} 1220 60 0 1 {name=l60 lab=VSS}
T {as M9} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 180 0 0 {name=M16 L=0.35 W=70 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 150 0 1 {name=l61 lab=R2N}
C {lab_pin.sym} 1180 180 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1220 210 0 1 {name=l63 lab=VG1N}
C {lab_pin.sym} 1220 180 0 1 {name=l64 lab=VDD}
T {as M10} 1260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -200 0 0 {name=M17 L=0.15 W=182 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l65 lab=R3P}
C {lab_pin.sym} 1580 -200 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1620 -170 0 1 {name=l67 lab=VG2P}
C {lab_pin.sym} 1620 -200 0 1 {name=l68 lab=VSS}
T {as M9, at the second integrator} 1660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -80 0 0 {name=M18 L=0.35 W=70 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -110 0 1 {name=l69 lab=R3P}
C {lab_pin.sym} 1580 -80 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1620 -50 0 1 {name=l71 lab=VG2P}
C {lab_pin.sym} 1620 -80 0 1 {name=l72 lab=VDD}
T {as M10} 1660 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 60 0 0 {name=M19 L=0.15 W=182 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l73 lab=R3N}
C {lab_pin.sym} 1580 60 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1620 90 0 1 {name=l75 lab=VG2N}
C {lab_pin.sym} 1620 60 0 1 {name=l76 lab=VSS}
T {as M9} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 180 0 0 {name=M20 L=0.35 W=70 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 150 0 1 {name=l77 lab=R3N}
C {lab_pin.sym} 1580 180 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1620 210 0 1 {name=l79 lab=VG2N}
C {lab_pin.sym} 1620 180 0 1 {name=l80 lab=VDD}
T {as M10} 1660 160 0 0 0.2 0.2 {}
T {CROSSED DAMPING SWITCH, SETTING 2} 2000 -340 0 0 0.3 0.3 {}
T {SY meets RQ at the damping switch, so SQ carries the net damping current of RQ and RY and an open SQ reads as no damping.} 2000 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -200 0 0 {name=M21 L=0.15 W=130 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l81 lab=RYP}
C {lab_pin.sym} 1980 -200 0 0 {name=l82 lab=SET2}
C {lab_pin.sym} 2020 -170 0 1 {name=l83 lab=RQP}
C {lab_pin.sym} 2020 -200 0 1 {name=l84 lab=VSS}
T {0.714 of M9, as R over RY} 2060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -80 0 0 {name=M22 L=0.35 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -110 0 1 {name=l85 lab=RYP}
C {lab_pin.sym} 1980 -80 0 0 {name=l86 lab=SET2_B}
C {lab_pin.sym} 2020 -50 0 1 {name=l87 lab=RQP}
C {lab_pin.sym} 2020 -80 0 1 {name=l88 lab=VDD}
T {0.714 of M10} 2060 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 60 0 0 {name=M23 L=0.15 W=130 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l89 lab=RYN}
C {lab_pin.sym} 1980 60 0 0 {name=l90 lab=SET2}
C {lab_pin.sym} 2020 90 0 1 {name=l91 lab=RQN}
C {lab_pin.sym} 2020 60 0 1 {name=l92 lab=VSS}
T {as M21} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 180 0 0 {name=M24 L=0.35 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 150 0 1 {name=l93 lab=RYN}
C {lab_pin.sym} 1980 180 0 0 {name=l94 lab=SET2_B}
C {lab_pin.sym} 2020 210 0 1 {name=l95 lab=RQN}
C {lab_pin.sym} 2020 180 0 1 {name=l96 lab=VDD}
T {as M22} 2060 160 0 0 0.2 0.2 {}
T {CROSSED START SWITCH, SETTING 2} 2400 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -200 0 0 {name=M25 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l97 lab=RX2P}
C {lab_pin.sym} 2380 -200 0 0 {name=l98 lab=SET2}
C {lab_pin.sym} 2420 -170 0 1 {name=l99 lab=VG2P}
C {lab_pin.sym} 2420 -200 0 1 {name=l100 lab=VSS}
T {1 to 1.3% of RX2 at ss_cold, not critical} 2460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -80 0 0 {name=M26 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -110 0 1 {name=l101 lab=RX2P}
C {lab_pin.sym} 2380 -80 0 0 {name=l102 lab=SET2_B}
C {lab_pin.sym} 2420 -50 0 1 {name=l103 lab=VG2P}
C {lab_pin.sym} 2420 -80 0 1 {name=l104 lab=VDD}
T {small, light off load at VG2} 2460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 60 0 0 {name=M27 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l105 lab=RX2N}
C {lab_pin.sym} 2380 60 0 0 {name=l106 lab=SET2}
C {lab_pin.sym} 2420 90 0 1 {name=l107 lab=VG2N}
C {lab_pin.sym} 2420 60 0 1 {name=l108 lab=VSS}
T {as M25} 2460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 180 0 0 {name=M28 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 150 0 1 {name=l109 lab=RX2N}
C {lab_pin.sym} 2380 180 0 0 {name=l110 lab=SET2_B}
C {lab_pin.sym} 2420 210 0 1 {name=l111 lab=VG2N}
C {lab_pin.sym} 2420 180 0 1 {name=l112 lab=VDD}
T {as M26} 2460 160 0 0 0.2 0.2 {}
