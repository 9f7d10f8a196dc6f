v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fold source 150 uA} -388 -688 0 0 0.2 0.2 {}
T {lvt for headroom} -388 -568 0 0 0.2 0.2 {}
T {weak-moderate inversion} -148 -388 0 0 0.2 0.2 {}
T {NMOS cascode} -388 -388 0 0 0.2 0.2 {}
T {sink 80 uA, long L for flicker} -388 -268 0 0 0.2 0.2 {}
T {park} -548 -448 0 0 0.2 0.2 {}
T {outruns fold source} -748 -448 0 0 0.2 0.2 {}
T {gm2} -1152 -478 0 1 0.2 0.2 {}
T {load 170 uA} -1152 -688 0 1 0.2 0.2 {}
T {nulling resistor, 1.41 um as the kit characterises} -885 -542 0 0 0.2 0.2 {}
T {Miller cap, sets GBW} -885 -622 0 0 0.2 0.2 {}
T {fold source 150 uA} 388 -688 0 1 0.2 0.2 {}
T {lvt for headroom} 388 -568 0 1 0.2 0.2 {}
T {weak-moderate inversion} 148 -388 0 1 0.2 0.2 {}
T {NMOS cascode} 388 -388 0 1 0.2 0.2 {}
T {sink 80 uA, long L for flicker} 388 -268 0 1 0.2 0.2 {}
T {park} 548 -448 0 1 0.2 0.2 {}
T {outruns fold source} 748 -448 0 1 0.2 0.2 {}
T {gm2} 1152 -478 0 0 0.2 0.2 {}
T {load 170 uA} 1152 -688 0 0 0.2 0.2 {}
T {nulling resistor, 1.41 um as the kit characterises} 885 -542 0 1 0.2 0.2 {}
T {Miller cap, sets GBW} 885 -622 0 1 0.2 0.2 {}
T {tail 140 uA, low Vdsat} 12 -268 0 0 0.2 0.2 {}
T {park} -2628 -688 0 0 0.2 0.2 {}
T {IB diode, low Vov} -2412 -688 0 1 0.2 0.2 {}
T {10 uA to NMOS bias} -2148 -688 0 0 0.2 0.2 {}
T {NMOS bias diode, unit} -2172 -248 0 1 0.2 0.2 {}
T {park} -2448 -248 0 0 0.2 0.2 {}
T {10 uA to cascode bias} -1888 -248 0 0 0.2 0.2 {}
T {low W/L sets PC} -1912 -688 0 1 0.2 0.2 {}
T {park} -1732 -688 0 1 0.2 0.2 {}
T {10 uA to cascode bias} -1488 -688 0 0 0.2 0.2 {}
T {W/L sets NC: cascode VDS and sink VDS margins equal at ff_hot and ss_cold} -1512 -248 0 1 0.2 0.2 {}
T {park} -1352 -248 0 1 0.2 0.2 {}
T {CM averaging} -2085 345 0 0 0.2 0.2 {}
T {bypass across RA1} -1925 345 0 0 0.2 0.2 {}
T {bypass across RA2} -1635 345 0 1 0.2 0.2 {}
T {CM averaging} -1475 345 0 1 0.2 0.2 {}
T {divider with CA, sets CM loop gain} -1765 475 0 0 0.2 0.2 {}
T {CMFB tail 50 uA} -588 212 0 0 0.2 0.2 {}
T {CMFB sense} -688 332 0 0 0.2 0.2 {}
T {CMFB reference} -512 332 0 1 0.2 0.2 {}
T {sink diode, 15 uA} -712 452 0 1 0.2 0.2 {}
T {10 uA offset} -948 452 0 0 0.2 0.2 {}
T {park} -1148 452 0 0 0.2 0.2 {}
T {reference side load} -488 452 0 0 0.2 0.2 {}
T {park} -312 452 0 1 0.2 0.2 {}
T {detector pull-up, 0.6 uA} 112 212 0 0 0.2 0.2 {}
T {trips near Vt} 112 452 0 0 0.2 0.2 {}
T {BIAS} -2720 -920 0 0 0.4 0.4 {}
T {SECOND STAGE} -1300 -920 0 0 0.4 0.4 {}
T {FIRST STAGE} -440 -920 0 0 0.4 0.4 {}
T {SECOND STAGE} 1000 -920 0 0 0.4 0.4 {}
T {COMMON-MODE FEEDBACK} -2160 20 0 0 0.4 0.4 {}
T {LATCH RELEASE} -20 20 0 0 0.4 0.4 {}
T {SENSE and SENSE_IN are joined outside the cell.
The stab bench opens the common-mode loop between them.} -2160 640 0 0 0.25 0.25 {}
T {After a supply ramp the outputs can rest at VSS with the input pair off,
where the folding sources outrun what the CMFB can sink. While the output
common mode is below about 0.45 V, the detector pulls both first-stage
outputs low, so the loads lift the outputs into the CMFB range.} -20 640 0 0 0.25 0.25 {}
N -400 -800 -400 -750 {}
N -400 -690 -400 -660 {}
N -400 -660 -400 -630 {}
N -160 -660 -160 -450 {}
N -280 -660 -160 -660 {}
N -400 -660 -280 -660 {}
N -240 -420 -200 -420 {}
N -160 -390 -160 -360 {}
N -160 -360 0 -360 {}
N -400 -570 -400 -510 {}
N -400 -510 -400 -450 {}
N -400 -390 -400 -360 {}
N -400 -360 -400 -330 {}
N -400 -270 -400 -200 {}
N -560 -450 -560 -200 {}
N -760 -450 -760 -200 {}
N -480 -510 -400 -510 {}
N -560 -510 -480 -510 {}
N -760 -510 -560 -510 {}
N -900 -510 -760 -510 {}
N -1100 -510 -900 -510 {}
N -1140 -480 -1140 -200 {}
N -1140 -800 -1140 -750 {}
N -1100 -720 -900 -720 {}
N -900 -720 -440 -720 {}
N -1140 -690 -1140 -670 {}
N -1140 -670 -1140 -610 {}
N -1140 -610 -1140 -540 {}
N -1200 -610 -1140 -610 {}
N -900 -520 -900 -510 {}
N -900 -595 -900 -580 {}
N -900 -610 -900 -595 {}
N -1140 -670 -900 -670 {}
N 400 -800 400 -750 {}
N 400 -690 400 -660 {}
N 400 -660 400 -630 {}
N 160 -660 160 -450 {}
N 160 -660 280 -660 {}
N 280 -660 400 -660 {}
N 200 -420 240 -420 {}
N 160 -390 160 -360 {}
N 80 -360 160 -360 {}
N 0 -360 80 -360 {}
N 400 -570 400 -510 {}
N 400 -510 400 -450 {}
N 400 -390 400 -360 {}
N 400 -360 400 -330 {}
N 400 -270 400 -200 {}
N 560 -450 560 -200 {}
N 760 -450 760 -200 {}
N 400 -510 480 -510 {}
N 480 -510 560 -510 {}
N 560 -510 760 -510 {}
N 760 -510 900 -510 {}
N 900 -510 1100 -510 {}
N 1140 -480 1140 -200 {}
N 1140 -800 1140 -750 {}
N 900 -720 1100 -720 {}
N 440 -720 900 -720 {}
N 1140 -690 1140 -670 {}
N 1140 -670 1140 -610 {}
N 1140 -610 1140 -540 {}
N 1140 -610 1200 -610 {}
N 900 -520 900 -510 {}
N 900 -595 900 -580 {}
N 900 -610 900 -595 {}
N 900 -670 1140 -670 {}
N 0 -360 0 -330 {}
N 0 -270 0 -200 {}
N -2720 -720 -2680 -720 {}
N -2640 -800 -2640 -750 {}
N -2400 -800 -2400 -750 {}
N -2360 -720 -2360 -660 {}
N -2400 -660 -2360 -660 {}
N -2400 -690 -2400 -660 {}
N -2400 -660 -2400 -640 {}
N -2400 -640 -2400 -580 {}
N -2400 -580 -2360 -580 {}
N -2640 -690 -2640 -640 {}
N -2640 -640 -2400 -640 {}
N -2160 -800 -2160 -750 {}
N -2360 -720 -2200 -720 {}
N -2160 -690 -2160 -500 {}
N -2160 -500 -2160 -380 {}
N -2160 -380 -2160 -350 {}
N -2160 -350 -2160 -310 {}
N -2120 -350 -2120 -280 {}
N -2160 -350 -2120 -350 {}
N -2160 -250 -2160 -200 {}
N -2160 -500 -2100 -500 {}
N -2540 -280 -2500 -280 {}
N -2460 -380 -2460 -310 {}
N -2460 -380 -2160 -380 {}
N -2460 -250 -2460 -200 {}
N -2120 -280 -1940 -280 {}
N -1900 -250 -1900 -200 {}
N -1900 -800 -1900 -750 {}
N -1900 -690 -1900 -660 {}
N -1900 -660 -1900 -620 {}
N -1900 -620 -1900 -500 {}
N -1900 -500 -1900 -310 {}
N -1860 -720 -1860 -660 {}
N -1900 -660 -1860 -660 {}
N -1900 -500 -1840 -500 {}
N -1720 -800 -1720 -750 {}
N -1720 -690 -1720 -620 {}
N -1900 -620 -1720 -620 {}
N -1500 -800 -1500 -750 {}
N -1500 -690 -1500 -500 {}
N -1500 -500 -1500 -380 {}
N -1500 -380 -1500 -350 {}
N -1500 -350 -1500 -310 {}
N -1460 -350 -1460 -280 {}
N -1500 -350 -1460 -350 {}
N -1500 -250 -1500 -200 {}
N -1500 -500 -1440 -500 {}
N -1340 -380 -1340 -310 {}
N -1500 -380 -1340 -380 {}
N -1340 -250 -1340 -200 {}
N -2700 -800 -2640 -800 {}
N -2640 -800 -2400 -800 {}
N -2400 -800 -2160 -800 {}
N -2160 -800 -1900 -800 {}
N -1900 -800 -1720 -800 {}
N -1720 -800 -1500 -800 {}
N -1500 -800 -1140 -800 {}
N -1140 -800 -400 -800 {}
N -400 -800 400 -800 {}
N 400 -800 1140 -800 {}
N -2700 -200 -2460 -200 {}
N -2460 -200 -2160 -200 {}
N -2160 -200 -1900 -200 {}
N -1900 -200 -1500 -200 {}
N -1500 -200 -1340 -200 {}
N -1340 -200 -1140 -200 {}
N -1140 -200 -760 -200 {}
N -760 -200 -560 -200 {}
N -560 -200 -400 -200 {}
N -400 -200 0 -200 {}
N 0 -200 400 -200 {}
N 400 -200 560 -200 {}
N 560 -200 760 -200 {}
N 760 -200 1140 -200 {}
N -2160 240 -2100 240 {}
N -2100 240 -1940 240 {}
N -1940 240 -1940 270 {}
N -2100 240 -2100 270 {}
N -1620 240 -1620 270 {}
N -1620 240 -1460 240 {}
N -1460 240 -1400 240 {}
N -1460 240 -1460 270 {}
N -2100 330 -2100 360 {}
N -2100 360 -1940 360 {}
N -1940 360 -1780 360 {}
N -1780 360 -1620 360 {}
N -1620 360 -1460 360 {}
N -1460 360 -1400 360 {}
N -1940 330 -1940 360 {}
N -1620 330 -1620 360 {}
N -1460 330 -1460 360 {}
N -1780 360 -1780 400 {}
N -1780 460 -1780 560 {}
N -600 100 -600 150 {}
N -600 210 -600 240 {}
N -700 240 -700 270 {}
N -700 240 -600 240 {}
N -600 240 -550 240 {}
N -550 240 -500 240 {}
N -500 240 -500 270 {}
N -800 300 -740 300 {}
N -460 300 -400 300 {}
N -700 330 -700 360 {}
N -700 360 -700 390 {}
N -660 360 -660 420 {}
N -700 360 -660 360 {}
N -700 450 -700 560 {}
N -960 360 -960 390 {}
N -960 360 -700 360 {}
N -960 450 -960 560 {}
N -1160 360 -1160 390 {}
N -1160 360 -960 360 {}
N -1200 360 -1160 360 {}
N -1160 450 -1160 560 {}
N -500 330 -500 360 {}
N -500 360 -500 390 {}
N -540 360 -540 420 {}
N -540 360 -500 360 {}
N -500 450 -500 560 {}
N -300 360 -300 390 {}
N -400 360 -300 360 {}
N -500 360 -400 360 {}
N -300 450 -300 560 {}
N 100 100 100 150 {}
N 100 210 100 300 {}
N 100 300 100 390 {}
N 100 300 160 300 {}
N 100 450 100 560 {}
N -660 100 -600 100 {}
N -600 100 100 100 {}
N -1840 560 -1780 560 {}
N -1780 560 -1160 560 {}
N -1160 560 -960 560 {}
N -960 560 -700 560 {}
N -700 560 -500 560 {}
N -500 560 -300 560 {}
N -300 560 100 560 {}
C {iopin.sym} -2700 -800 0 1 {name=p1 lab=VDD}
C {iopin.sym} -2700 -200 0 1 {name=p2 lab=VSS}
C {ipin.sym} -240 -420 0 0 {name=p3 lab=INP}
C {ipin.sym} 240 -420 0 1 {name=p4 lab=INN}
C {opin.sym} -1200 -610 0 1 {name=p5 lab=OUTP}
C {opin.sym} 1200 -610 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 300 0 1 {name=p7 lab=VCM}
C {iopin.sym} -2360 -580 0 0 {name=p8 lab=IB}
C {ipin.sym} -2540 -280 0 0 {name=p9 lab=PD}
C {ipin.sym} -2720 -720 0 0 {name=p10 lab=PD_B}
C {iopin.sym} -1400 360 0 0 {name=p11 lab=SENSE}
C {iopin.sym} -800 300 0 1 {name=p12 lab=SENSE_IN}
C {sky130_fd_pr/pfet_01v8.sym} -2380 -720 0 1 {name=MPB
W=16
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -2180 -720 0 0 {name=MPN
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -2140 -280 0 1 {name=MNB
W=6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1520 -720 0 0 {name=MPC
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1480 -280 0 1 {name=MNC
W=1.15
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1920 -280 0 0 {name=MNP
W=6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1880 -720 0 1 {name=MPP
W=1
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 -420 0 0 {name=M1
W=100
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -420 0 1 {name=M2
W=100
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -20 -300 0 0 {name=MT
W=84
L=1
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -420 -720 0 0 {name=MSP1
W=120
L=1
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 420 -720 0 1 {name=MSP2
W=120
L=1
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 -600 0 0 {name=MCP1
W=30
L=0.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -600 0 1 {name=MCP2
W=30
L=0.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -420 -420 0 0 {name=MCN1
W=20
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 420 -420 0 1 {name=MCN2
W=20
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -420 -300 0 0 {name=MSN1
W=24
L=1.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 420 -300 0 1 {name=MSN2
W=24
L=1.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1120 -510 0 1 {name=MO1
W=30
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -510 0 0 {name=MO2
W=30
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1120 -720 0 1 {name=ML1
W=136
L=1
nf=34
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -720 0 0 {name=ML2
W=136
L=1
nf=34
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} -900 -550 2 0 {name=RZ1
W=1.41
L=3.27
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 900 -550 2 1 {name=RZ2
W=1.41
L=3.27
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -640 0 1 {name=CC1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -640 0 0 {name=CC2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -2100 300 0 0 {name=RA1
W=1
L=400
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -1460 300 0 1 {name=RA2
W=1
L=400
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1940 300 0 0 {name=CA1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1620 300 0 1 {name=CA2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1780 430 0 0 {name=CS model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -720 300 0 0 {name=MC1
W=24
L=0.35
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -480 300 0 1 {name=MC2
W=24
L=0.35
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -620 180 0 0 {name=MCT
W=40
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -680 420 0 1 {name=MCD
W=4.5
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -520 420 0 0 {name=MCR
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -980 420 0 0 {name=MCS
W=6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -2660 -720 0 0 {name=MXIB
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1700 -720 0 1 {name=MXPC
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -2480 -280 0 0 {name=MXNB
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1320 -280 0 1 {name=MXNC
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1180 420 0 0 {name=MXCM
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -280 420 0 1 {name=MXCR
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -580 -480 0 0 {name=MXXP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 580 -480 0 1 {name=MXXN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 80 180 0 0 {name=MPD
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 80 420 0 0 {name=MD
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -780 -480 0 0 {name=MK1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 780 -480 0 1 {name=MK2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -400 -720 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 -600 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -440 -600 0 0 {name=l3 sig_type=std_logic lab=PC}
C {lab_pin.sym} -160 -420 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 -420 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -440 -420 0 0 {name=l6 sig_type=std_logic lab=NC}
C {lab_pin.sym} -400 -300 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -440 -300 0 0 {name=l8 sig_type=std_logic lab=CM}
C {lab_pin.sym} -560 -480 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -600 -480 0 0 {name=l10 sig_type=std_logic lab=PD}
C {lab_pin.sym} -760 -480 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -800 -480 0 0 {name=l12 sig_type=std_logic lab=DET}
C {lab_pin.sym} -1140 -510 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1140 -720 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 -720 0 1 {name=l15 sig_type=std_logic lab=IB}
C {lab_pin.sym} -880 -550 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -720 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -600 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -600 0 1 {name=l19 sig_type=std_logic lab=PC}
C {lab_pin.sym} 160 -420 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -420 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -420 0 1 {name=l22 sig_type=std_logic lab=NC}
C {lab_pin.sym} 400 -300 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -300 0 1 {name=l24 sig_type=std_logic lab=CM}
C {lab_pin.sym} 560 -480 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -480 0 1 {name=l26 sig_type=std_logic lab=PD}
C {lab_pin.sym} 760 -480 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -480 0 1 {name=l28 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1140 -510 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -720 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -720 0 1 {name=l31 sig_type=std_logic lab=IB}
C {lab_pin.sym} 880 -550 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -300 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -300 0 0 {name=l34 sig_type=std_logic lab=NB}
C {lab_pin.sym} -2640 -720 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -2400 -720 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -2160 -720 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -2160 -280 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2100 -500 0 1 {name=l39 sig_type=std_logic lab=NB}
C {lab_pin.sym} -2460 -280 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1900 -280 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1900 -720 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1840 -500 0 1 {name=l43 sig_type=std_logic lab=PC}
C {lab_pin.sym} -1720 -720 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1680 -720 0 1 {name=l45 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} -1500 -720 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1540 -720 0 0 {name=l47 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1500 -280 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1440 -500 0 1 {name=l49 sig_type=std_logic lab=NC}
C {lab_pin.sym} -1340 -280 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1300 -280 0 1 {name=l51 sig_type=std_logic lab=PD}
C {lab_pin.sym} -2120 300 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1440 300 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2160 240 0 0 {name=l54 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -1400 240 0 1 {name=l55 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -600 180 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -640 180 0 0 {name=l57 sig_type=std_logic lab=IB}
C {lab_pin.sym} -700 300 0 1 {name=l58 sig_type=std_logic lab=CT}
C {lab_pin.sym} -500 300 0 0 {name=l59 sig_type=std_logic lab=CT}
C {lab_pin.sym} -700 420 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -960 420 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1000 420 0 0 {name=l62 sig_type=std_logic lab=NB}
C {lab_pin.sym} -1160 420 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1200 420 0 0 {name=l64 sig_type=std_logic lab=PD}
C {lab_pin.sym} -1200 360 0 0 {name=l65 sig_type=std_logic lab=CM}
C {lab_pin.sym} -500 420 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 420 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -260 420 0 1 {name=l68 sig_type=std_logic lab=PD}
C {lab_pin.sym} 100 180 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 180 0 0 {name=l70 sig_type=std_logic lab=IB}
C {lab_pin.sym} 100 420 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 420 0 0 {name=l72 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 160 300 0 1 {name=l73 sig_type=std_logic lab=DET}
C {lab_pin.sym} -660 100 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1840 560 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -280 -660 0 0 {name=l76 sig_type=std_logic lab=FP}
C {lab_wire.sym} -400 -360 3 0 {name=l77 sig_type=std_logic lab=SP}
C {lab_wire.sym} -480 -510 0 0 {name=l78 sig_type=std_logic lab=XP}
C {lab_wire.sym} -900 -595 3 0 {name=l79 sig_type=std_logic lab=ZP}
C {lab_wire.sym} 280 -660 0 0 {name=l80 sig_type=std_logic lab=FN}
C {lab_wire.sym} 400 -360 3 0 {name=l81 sig_type=std_logic lab=SN}
C {lab_wire.sym} 480 -510 0 0 {name=l82 sig_type=std_logic lab=XN}
C {lab_wire.sym} 900 -595 3 0 {name=l83 sig_type=std_logic lab=ZN}
C {lab_wire.sym} 80 -360 0 0 {name=l84 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} -550 240 0 0 {name=l85 sig_type=std_logic lab=CT}
C {lab_wire.sym} -400 360 0 0 {name=l86 sig_type=std_logic lab=CR}
