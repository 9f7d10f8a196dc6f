v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -240 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=VCM}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=IB}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=PD}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=PD_B}
C {iopin.sym} -400 0 0 0 {name=p11 lab=SENSE}
C {iopin.sym} -400 40 0 0 {name=p12 lab=SENSE_IN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPB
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
C {lab_pin.sym} 20 -370 0 1 {name=l11 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 -400 0 0 {name=l12 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -430 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {IB diode, 20 uA, low Vov for IB headroom} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -400 0 0 {name=MPN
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
C {lab_pin.sym} 340 -370 0 1 {name=l15 sig_type=std_logic lab=NB}
C {lab_pin.sym} 300 -400 0 0 {name=l16 sig_type=std_logic lab=IB}
C {lab_pin.sym} 340 -430 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -400 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {10 uA to NMOS bias} 380 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -400 0 0 {name=MNB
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
C {lab_pin.sym} 660 -430 0 1 {name=l19 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 -400 0 0 {name=l20 sig_type=std_logic lab=NB}
C {lab_pin.sym} 660 -370 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -400 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {NMOS bias diode, unit} 700 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -400 0 0 {name=MPC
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
C {lab_pin.sym} 980 -370 0 1 {name=l23 sig_type=std_logic lab=NC}
C {lab_pin.sym} 940 -400 0 0 {name=l24 sig_type=std_logic lab=IB}
C {lab_pin.sym} 980 -430 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -400 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {10 uA to cascode bias} 1020 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -400 0 0 {name=MNC
W=1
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
C {lab_pin.sym} 1300 -430 0 1 {name=l27 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1260 -400 0 0 {name=l28 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1300 -370 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -400 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {low W/L sets NMOS cascode gate} 1340 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MNP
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
C {lab_pin.sym} 1620 -430 0 1 {name=l31 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1580 -400 0 0 {name=l32 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1620 -370 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -400 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {10 uA to cascode bias} 1660 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -400 0 0 {name=MPP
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
C {lab_pin.sym} 1940 -370 0 1 {name=l35 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1900 -400 0 0 {name=l36 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1940 -430 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 -400 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {low W/L sets PMOS cascode gate} 1980 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 -400 0 0 {name=M1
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
C {lab_pin.sym} 2260 -430 0 1 {name=l39 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2220 -400 0 0 {name=l40 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2260 -370 0 1 {name=l41 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2260 -400 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {input, weak-moderate inversion} 2300 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M2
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
C {lab_pin.sym} 20 -230 0 1 {name=l43 sig_type=std_logic lab=FN}
C {lab_pin.sym} -20 -200 0 0 {name=l44 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 -170 0 1 {name=l45 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -200 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {input, weak-moderate inversion} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -200 0 0 {name=MT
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
C {lab_pin.sym} 340 -230 0 1 {name=l47 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 300 -200 0 0 {name=l48 sig_type=std_logic lab=NB}
C {lab_pin.sym} 340 -170 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -200 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {tail 140 uA, low Vdsat} 380 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -200 0 0 {name=MSP1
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
C {lab_pin.sym} 660 -170 0 1 {name=l51 sig_type=std_logic lab=FP}
C {lab_pin.sym} 620 -200 0 0 {name=l52 sig_type=std_logic lab=IB}
C {lab_pin.sym} 660 -230 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -200 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {fold source 150 uA} 700 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -200 0 0 {name=MSP2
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
C {lab_pin.sym} 980 -170 0 1 {name=l55 sig_type=std_logic lab=FN}
C {lab_pin.sym} 940 -200 0 0 {name=l56 sig_type=std_logic lab=IB}
C {lab_pin.sym} 980 -230 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -200 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {fold source 150 uA} 1020 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -200 0 0 {name=MCP1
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
C {lab_pin.sym} 1300 -170 0 1 {name=l59 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1260 -200 0 0 {name=l60 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1300 -230 0 1 {name=l61 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1300 -200 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {PMOS cascode, lvt for headroom} 1340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=MCP2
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
C {lab_pin.sym} 1620 -170 0 1 {name=l63 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1580 -200 0 0 {name=l64 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1620 -230 0 1 {name=l65 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1620 -200 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {PMOS cascode, lvt for headroom} 1660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -200 0 0 {name=MCN1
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
C {lab_pin.sym} 1940 -230 0 1 {name=l67 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1900 -200 0 0 {name=l68 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1940 -170 0 1 {name=l69 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1940 -200 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {NMOS cascode} 1980 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -200 0 0 {name=MCN2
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
C {lab_pin.sym} 2260 -230 0 1 {name=l71 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2220 -200 0 0 {name=l72 sig_type=std_logic lab=NC}
C {lab_pin.sym} 2260 -170 0 1 {name=l73 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2260 -200 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {NMOS cascode} 2300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSN1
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
C {lab_pin.sym} 20 -30 0 1 {name=l75 sig_type=std_logic lab=SP}
C {lab_pin.sym} -20 0 0 0 {name=l76 sig_type=std_logic lab=CM}
C {lab_pin.sym} 20 30 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {sink 80 uA, long L for flicker} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MSN2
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
C {lab_pin.sym} 340 -30 0 1 {name=l79 sig_type=std_logic lab=SN}
C {lab_pin.sym} 300 0 0 0 {name=l80 sig_type=std_logic lab=CM}
C {lab_pin.sym} 340 30 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {sink 80 uA, long L for flicker} 380 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MO1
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
C {lab_pin.sym} 660 -30 0 1 {name=l83 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 0 0 0 {name=l84 sig_type=std_logic lab=XP}
C {lab_pin.sym} 660 30 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {second stage, gm2} 700 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MO2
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
C {lab_pin.sym} 980 -30 0 1 {name=l87 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 940 0 0 0 {name=l88 sig_type=std_logic lab=XN}
C {lab_pin.sym} 980 30 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {second stage, gm2} 1020 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=ML1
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
C {lab_pin.sym} 1300 30 0 1 {name=l91 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1260 0 0 0 {name=l92 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1300 -30 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 0 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {load 170 uA} 1340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=ML2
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
C {lab_pin.sym} 1620 30 0 1 {name=l95 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1580 0 0 0 {name=l96 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1620 -30 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {load 170 uA} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 0 0 0 {name=RZ1
W=1
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1920 -30 0 1 {name=l99 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1920 30 0 1 {name=l100 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 1900 0 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {nulling resistor} 1980 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 0 0 0 {name=RZ2
W=1
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2240 -30 0 1 {name=l102 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2240 30 0 1 {name=l103 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 2220 0 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {nulling resistor} 2300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CC1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l105 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 230 0 1 {name=l106 sig_type=std_logic lab=ZP}
T {Miller cap, sets GBW} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 200 0 0 {name=CC2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l107 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 320 230 0 1 {name=l108 sig_type=std_logic lab=ZN}
T {Miller cap, sets GBW} 380 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 200 0 0 {name=RA1
W=1
L=400
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 170 0 1 {name=l109 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 640 230 0 1 {name=l110 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 620 200 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {CM averaging} 700 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 200 0 0 {name=RA2
W=1
L=400
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 170 0 1 {name=l112 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 960 230 0 1 {name=l113 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 940 200 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {CM averaging} 1020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 200 0 0 {name=CA1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l115 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1280 230 0 1 {name=l116 sig_type=std_logic lab=SENSE}
T {bypass across RA1} 1340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=CA2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l117 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1600 230 0 1 {name=l118 sig_type=std_logic lab=SENSE}
T {bypass across RA2} 1660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 200 0 0 {name=CS model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l119 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1920 230 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {divider with CA, sets CM loop gain} 1980 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 200 0 0 {name=MC1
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
C {lab_pin.sym} 2260 230 0 1 {name=l121 sig_type=std_logic lab=CM}
C {lab_pin.sym} 2220 200 0 0 {name=l122 sig_type=std_logic lab=SENSE_IN}
C {lab_pin.sym} 2260 170 0 1 {name=l123 sig_type=std_logic lab=CT}
C {lab_pin.sym} 2260 200 0 1 {name=l124 sig_type=std_logic lab=CT}
T {CMFB sense} 2300 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MC2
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
C {lab_pin.sym} 20 430 0 1 {name=l125 sig_type=std_logic lab=CR}
C {lab_pin.sym} -20 400 0 0 {name=l126 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 370 0 1 {name=l127 sig_type=std_logic lab=CT}
C {lab_pin.sym} 20 400 0 1 {name=l128 sig_type=std_logic lab=CT}
T {CMFB reference} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 400 0 0 {name=MCT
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
C {lab_pin.sym} 340 430 0 1 {name=l129 sig_type=std_logic lab=CT}
C {lab_pin.sym} 300 400 0 0 {name=l130 sig_type=std_logic lab=IB}
C {lab_pin.sym} 340 370 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 400 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {CMFB tail 50 uA} 380 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MCD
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
C {lab_pin.sym} 660 370 0 1 {name=l133 sig_type=std_logic lab=CM}
C {lab_pin.sym} 620 400 0 0 {name=l134 sig_type=std_logic lab=CM}
C {lab_pin.sym} 660 430 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 400 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {sink diode, 15 uA} 700 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MCR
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
C {lab_pin.sym} 980 370 0 1 {name=l137 sig_type=std_logic lab=CR}
C {lab_pin.sym} 940 400 0 0 {name=l138 sig_type=std_logic lab=CR}
C {lab_pin.sym} 980 430 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 400 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {reference side load} 1020 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=MCS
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
C {lab_pin.sym} 1300 370 0 1 {name=l141 sig_type=std_logic lab=CM}
C {lab_pin.sym} 1260 400 0 0 {name=l142 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1300 430 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 400 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {10 uA offset, raises CMFB range} 1340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MXIB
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
C {lab_pin.sym} 1620 430 0 1 {name=l145 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1580 400 0 0 {name=l146 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 1620 370 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 400 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {park} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 400 0 0 {name=MXPC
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
C {lab_pin.sym} 1940 430 0 1 {name=l149 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1900 400 0 0 {name=l150 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 1940 370 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 400 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {park} 1980 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 400 0 0 {name=MXNB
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
C {lab_pin.sym} 2260 370 0 1 {name=l153 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2220 400 0 0 {name=l154 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2260 430 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 400 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {park} 2300 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MXNC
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
C {lab_pin.sym} 20 570 0 1 {name=l157 sig_type=std_logic lab=NC}
C {lab_pin.sym} -20 600 0 0 {name=l158 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 630 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {park} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=MXCM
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
C {lab_pin.sym} 340 570 0 1 {name=l161 sig_type=std_logic lab=CM}
C {lab_pin.sym} 300 600 0 0 {name=l162 sig_type=std_logic lab=PD}
C {lab_pin.sym} 340 630 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 600 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {park} 380 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MXCR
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
C {lab_pin.sym} 660 570 0 1 {name=l165 sig_type=std_logic lab=CR}
C {lab_pin.sym} 620 600 0 0 {name=l166 sig_type=std_logic lab=PD}
C {lab_pin.sym} 660 630 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 600 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {park} 700 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MXXP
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
C {lab_pin.sym} 980 570 0 1 {name=l169 sig_type=std_logic lab=XP}
C {lab_pin.sym} 940 600 0 0 {name=l170 sig_type=std_logic lab=PD}
C {lab_pin.sym} 980 630 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 600 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {park} 1020 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 600 0 0 {name=MXXN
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
C {lab_pin.sym} 1300 570 0 1 {name=l173 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1260 600 0 0 {name=l174 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1300 630 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 600 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {park} 1340 540 0 0 0.2 0.2 {}
T {LATCH RELEASE} 0 680 0 0 0.3 0.3 {}
T {After a supply ramp the outputs can rest at VSS with the input pair off, where the folding sources outrun what the CMFB can sink. While the output common mode is below about 0.45 V, the detector pulls both first-stage outputs low, so the loads lift the outputs into the CMFB range.} 0 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPD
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
C {lab_pin.sym} 20 830 0 1 {name=l200 sig_type=std_logic lab=DET}
C {lab_pin.sym} -20 800 0 0 {name=l201 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 770 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l203 sig_type=std_logic lab=VDD}
T {detector pull-up, 0.6 uA} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 800 0 0 {name=MD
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
C {lab_pin.sym} 340 770 0 1 {name=l204 sig_type=std_logic lab=DET}
C {lab_pin.sym} 300 800 0 0 {name=l205 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 340 830 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 800 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {detector, trips near Vt} 380 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 800 0 0 {name=MK1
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
C {lab_pin.sym} 660 770 0 1 {name=l208 sig_type=std_logic lab=XP}
C {lab_pin.sym} 620 800 0 0 {name=l209 sig_type=std_logic lab=DET}
C {lab_pin.sym} 660 830 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 800 0 1 {name=l211 sig_type=std_logic lab=VSS}
T {release, outruns fold source} 700 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 800 0 0 {name=MK2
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
C {lab_pin.sym} 980 770 0 1 {name=l212 sig_type=std_logic lab=XN}
C {lab_pin.sym} 940 800 0 0 {name=l213 sig_type=std_logic lab=DET}
C {lab_pin.sym} 980 830 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 800 0 1 {name=l215 sig_type=std_logic lab=VSS}
T {release, outruns fold source} 1020 740 0 0 0.2 0.2 {}
