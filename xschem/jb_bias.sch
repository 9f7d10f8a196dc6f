v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -470 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -440 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -300 -410 0 0 {name=p4 lab=PD_B}
C {devices/opin.sym} -300 -380 0 0 {name=p5 lab=IB1}
C {devices/opin.sym} -300 -350 0 0 {name=p6 lab=IB2}
C {devices/opin.sym} -300 -320 0 0 {name=p7 lab=VCM}
C {devices/opin.sym} -300 -290 0 0 {name=p8 lab=IREF}
C {devices/opin.sym} -300 -260 0 0 {name=p9 lab=IREF2}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP3
W=8
L=2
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=VBP}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {5 uA at low overdrive, long L} 40 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MP4
W=8
L=2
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
C {devices/lab_pin.sym} 320 -430 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l7 lab=VBN}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l8 lab=VDD}
T {matches MP3} 340 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MN2
W=32
L=2
nf=8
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
C {devices/lab_pin.sym} 20 -280 0 1 {name=l9 lab=VBP}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l11 lab=NR}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l12 lab=VSS}
T {K = 4, same finger as MN1} 40 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MN1
W=8
L=2
nf=2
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
C {devices/lab_pin.sym} 320 -280 0 1 {name=l13 lab=VBN}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l16 lab=VSS}
T {two 4 um fingers, 5 uA} 340 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -130 0 0 {name=RS
W=1.41
L=48.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l17 lab=NR}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l19 lab=VSS}
T {sets 5 uA, gm = 1/R} 60 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MNPD
W=1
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
C {devices/lab_pin.sym} 620 -280 0 1 {name=l20 lab=VBN}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l21 lab=PD}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l23 lab=VSS}
T {VBN to VSS in PD} 640 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPPD
W=1
L=0.5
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
C {devices/lab_pin.sym} 620 -430 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l25 lab=PD_B}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l27 lab=VDD}
T {VBP to VDD in PD} 640 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -450 0 0 {name=MSP1
W=1
L=0.5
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
C {devices/lab_pin.sym} 920 -480 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l29 lab=PD}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l30 lab=SUP}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l31 lab=VDD}
T {cuts leg in PD} 940 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -350 0 0 {name=MSP2
W=1
L=20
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
C {devices/lab_pin.sym} 920 -380 0 1 {name=l32 lab=SUP}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l33 lab=VBN}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l34 lab=SU}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l35 lab=VDD}
T {weak pull-up, leg current} 940 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MSN
W=2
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
C {devices/lab_pin.sym} 920 -230 0 1 {name=l36 lab=SU}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l37 lab=VBN}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l39 lab=VSS}
T {core-on detector, beats MSP2} 940 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=MSPD
W=1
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
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l40 lab=SU}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l41 lab=PD}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l43 lab=VSS}
T {injector off in PD} 1140 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -350 0 0 {name=MINJ
W=8
L=0.5
nf=2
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
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l44 lab=VBP}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l45 lab=SU}
C {devices/lab_pin.sym} 1120 -320 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l47 lab=VSS}
T {strong, no half-on state} 1140 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=MNO1
W=32
L=2
nf=8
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
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l48 lab=IB1}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l49 lab=VBN}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l51 lab=VSS}
T {4 x MN1, 20 uA} 1440 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=MNO2
W=32
L=2
nf=8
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
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l52 lab=IB2}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l53 lab=VBN}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l55 lab=VSS}
T {4 x MN1, 20 uA} 1640 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -400 0 0 {name=RT
W=1.41
L=346
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 -430 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 1900 -370 0 1 {name=l57 lab=VCM}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l58 lab=VSS}
T {upper half, 80 k} 1940 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -300 0 0 {name=RB
W=1.41
L=344
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=l59 lab=VCM}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=l60 lab=DIVB}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l61 lab=VSS}
T {lower half, short by MNDIV on-resistance} 1940 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -200 0 0 {name=MNDIV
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
C {devices/lab_pin.sym} 1900 -230 0 1 {name=l62 lab=DIVB}
C {devices/lab_pin.sym} 1860 -200 0 0 {name=l63 lab=PD_B}
C {devices/lab_pin.sym} 1900 -170 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1900 -200 0 1 {name=l65 lab=VSS}
T {cuts divider in PD} 1920 -165 0 0 0.2 0.2 {}
T {CORE} -20 -500 0 0 0.4 0.4 {}
T {POWER-DOWN} 580 -500 0 0 0.4 0.4 {}
T {START-UP} 880 -550 0 0 0.4 0.4 {}
T {OUTPUTS} 1380 -350 0 0 0.4 0.4 {}
T {COMMON-MODE DIVIDER} 1860 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MNO3
W=4
L=2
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
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l66 lab=IREF}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l67 lab=VBN}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l69 lab=VSS}
T {one finger of MN1, 2.5 uA to the first limiter} 1440 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MNO4
W=4
L=2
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
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l70 lab=IREF2}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l71 lab=VBN}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l73 lab=VSS}
T {one finger of MN1, 2.5 uA to the second limiter} 1640 -65 0 0 0.2 0.2 {}
T {Every mirror NMOS is built from 4 um fingers. The kit picks a bin by finger width, so MN1, MN2 and MNO1 to MNO4 share one bin and their ratios hold.} -20 -20 0 0 0.25 0.25 {}
