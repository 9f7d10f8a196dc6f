v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=CLK}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=EN}
C {opin.sym} -200 -160 0 0 {name=p7 lab=OUT}
T {STRONGARM CORE} 140 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -360 0 0 {name=MTAIL
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -390 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -330 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -360 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 -360 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {clocked tail, std Vt to block idle leakage} 140 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -360 0 0 {name=MINP
W=6
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 640 -390 0 1 {name=l5 sig_type=std_logic lab=dn}
C {lab_pin.sym} 640 -330 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 -360 0 0 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 640 -360 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input half, WL for offset, lvt for 0.7 V CM} 560 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -360 0 0 {name=MINN
W=6
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1060 -390 0 1 {name=l9 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1060 -330 0 1 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 -360 0 0 {name=l11 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1060 -360 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {input half, matches MINP} 980 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -360 0 0 {name=MLATN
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
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1480 -390 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 -330 0 1 {name=l14 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1440 -360 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 -360 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {latch NMOS, lvt for 1.62 V headroom} 1400 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 -360 0 0 {name=MLATP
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
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1900 -390 0 1 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1900 -330 0 1 {name=l18 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1860 -360 0 0 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1900 -360 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {latch NMOS} 1820 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -360 0 0 {name=MLAPN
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
spiceprefix=X}
C {lab_pin.sym} 2320 -390 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -330 0 1 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2280 -360 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2320 -360 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {latch PMOS} 2240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 0 {name=MLAPP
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
spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -110 0 1 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 -140 0 0 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 -140 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {latch PMOS} 140 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -140 0 0 {name=MRON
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
spiceprefix=X}
C {lab_pin.sym} 640 -170 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 -110 0 1 {name=l30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 -140 0 0 {name=l31 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 640 -140 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {output node reset} 560 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -140 0 0 {name=MROP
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
spiceprefix=X}
C {lab_pin.sym} 1060 -170 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -110 0 1 {name=l34 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 -140 0 0 {name=l35 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1060 -140 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {output node reset} 980 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -140 0 0 {name=MRDN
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
spiceprefix=X}
C {lab_pin.sym} 1480 -170 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -110 0 1 {name=l38 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1440 -140 0 0 {name=l39 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1480 -140 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {drain node reset, clears memory} 1400 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -140 0 0 {name=MRDP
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
spiceprefix=X}
C {lab_pin.sym} 1900 -170 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -110 0 1 {name=l42 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1860 -140 0 0 {name=l43 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1900 -140 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {drain node reset, clears memory} 1820 -90 0 0 0.2 0.2 {}
T {MATCHED BUFFERS} 140 -40 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MB1N
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l45 sig_type=std_logic lab=set}
C {lab_pin.sym} 220 110 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 80 0 0 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 80 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {same small load on outn, hvt P} 140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 80 0 0 {name=MB1P
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 640 50 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 110 0 1 {name=l50 sig_type=std_logic lab=set}
C {lab_pin.sym} 600 80 0 0 {name=l51 sig_type=std_logic lab=outn}
C {lab_pin.sym} 640 80 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {same small load on outn, hvt P} 560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 80 0 0 {name=MB2N
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 1060 50 0 1 {name=l53 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1060 110 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 80 0 0 {name=l55 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1060 80 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {same small load on outp, hvt P} 980 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1460 80 0 0 {name=MB2P
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1480 50 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 110 0 1 {name=l58 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1440 80 0 0 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 80 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {same small load on outp, hvt P} 1400 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 80 0 0 {name=MB3N
W=0.65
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
spiceprefix=X}
C {lab_pin.sym} 1900 50 0 1 {name=l61 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1900 110 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 80 0 0 {name=l63 sig_type=std_logic lab=set}
C {lab_pin.sym} 1900 80 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {active-low set, hvt P for leakage} 1820 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 80 0 0 {name=MB3P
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
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 2320 50 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 110 0 1 {name=l66 sig_type=std_logic lab=setb}
C {lab_pin.sym} 2280 80 0 0 {name=l67 sig_type=std_logic lab=set}
C {lab_pin.sym} 2320 80 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {active-low set, hvt P for leakage} 2240 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MB4N
W=0.65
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
spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l69 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 220 330 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l71 sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 300 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {active-low reset, hvt P for leakage} 140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 300 0 0 {name=MB4P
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
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 330 0 1 {name=l74 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 600 300 0 0 {name=l75 sig_type=std_logic lab=rst}
C {lab_pin.sym} 640 300 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {active-low reset, hvt P for leakage} 560 350 0 0 0.2 0.2 {}
T {NAND SR LATCH, CLEARED BY EN} 140 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MQN1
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
spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l77 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 550 0 1 {name=l78 sig_type=std_logic lab=qs}
C {lab_pin.sym} 180 520 0 0 {name=l79 sig_type=std_logic lab=setb}
C {lab_pin.sym} 220 520 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {NAND2 stack} 140 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=MQN2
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
spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l81 sig_type=std_logic lab=qs}
C {lab_pin.sym} 640 550 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 520 0 0 {name=l83 sig_type=std_logic lab=qb}
C {lab_pin.sym} 640 520 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {NAND2 stack} 560 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 520 0 0 {name=MQP1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 550 0 1 {name=l86 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 520 0 0 {name=l87 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1060 520 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {NAND2 pull-up} 980 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1460 520 0 0 {name=MQP2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1480 490 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 550 0 1 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 1440 520 0 0 {name=l91 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1480 520 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {NAND2 pull-up} 1400 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 520 0 0 {name=MQBN1
W=1.2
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
spiceprefix=X}
C {lab_pin.sym} 1900 490 0 1 {name=l93 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1900 550 0 1 {name=l94 sig_type=std_logic lab=qbs1}
C {lab_pin.sym} 1860 520 0 0 {name=l95 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1900 520 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {NAND3 stack} 1820 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 520 0 0 {name=MQBN2
W=1.2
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
spiceprefix=X}
C {lab_pin.sym} 2320 490 0 1 {name=l97 sig_type=std_logic lab=qbs1}
C {lab_pin.sym} 2320 550 0 1 {name=l98 sig_type=std_logic lab=qbs2}
C {lab_pin.sym} 2280 520 0 0 {name=l99 sig_type=std_logic lab=q}
C {lab_pin.sym} 2320 520 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {NAND3 stack} 2240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=MQBN3
W=1.2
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
spiceprefix=X}
C {lab_pin.sym} 220 710 0 1 {name=l101 sig_type=std_logic lab=qbs2}
C {lab_pin.sym} 220 770 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 740 0 0 {name=l103 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 740 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {NAND3 stack, enable clear} 140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 740 0 0 {name=MQBP1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 640 710 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 770 0 1 {name=l106 sig_type=std_logic lab=qb}
C {lab_pin.sym} 600 740 0 0 {name=l107 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 640 740 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 740 0 0 {name=MQBP2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1060 710 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 770 0 1 {name=l110 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 740 0 0 {name=l111 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 740 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 980 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1460 740 0 0 {name=MQBP3
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1480 710 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 770 0 1 {name=l114 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1440 740 0 0 {name=l115 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1480 740 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {NAND3 pull-up, clear} 1400 790 0 0 0.2 0.2 {}
T {RETIMING FLIP-FLOP, FALLING EDGE, CLEARED BY EN} 140 840 0 0 0.4 0.4 {}
T {q is taken when CLK falls, so the StrongARM and the SR latch have the whole high phase to settle and a half-made\\ndecision never reaches OUT. At ss_cold a decision 0.1 uV from the offset settles in 1.4 ns. OUT changes just after CLK falls.\\nThe flip-flop takes q through two inverters and CLK through three. Its switching at each rising edge depends on the last\\ndecision, and hung on q or CLK directly it moved the next threshold by 1 to 15 uV, enough to make OUT chatter near the offset.} 140 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1060 0 0 {name=MCKN
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l141 sig_type=std_logic lab=clk_a}
C {lab_pin.sym} 220 1090 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1060 0 0 {name=l143 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 1060 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {clock buffer, minimum, one fixed load on CLK} 140 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 1060 0 0 {name=MCKP
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 640 1030 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 1090 0 1 {name=l146 sig_type=std_logic lab=clk_a}
C {lab_pin.sym} 600 1060 0 0 {name=l147 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 640 1060 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {clock buffer, twice the NMOS} 560 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1060 0 0 {name=MCK2N
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 1 {name=l149 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 1060 1090 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1060 0 0 {name=l151 sig_type=std_logic lab=clk_a}
C {lab_pin.sym} 1060 1060 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {clock buffer, minimum, six gates} 980 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1460 1060 0 0 {name=MCK2P
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1480 1030 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1090 0 1 {name=l154 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 1440 1060 0 0 {name=l155 sig_type=std_logic lab=clk_a}
C {lab_pin.sym} 1480 1060 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {clock buffer, twice the NMOS} 1400 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1060 0 0 {name=MCK3N
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 1900 1030 0 1 {name=l157 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1900 1090 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 1060 0 0 {name=l159 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 1900 1060 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {clock buffer, minimum, four gates} 1820 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 1060 0 0 {name=MCK3P
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 2320 1030 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1090 0 1 {name=l162 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 2280 1060 0 0 {name=l163 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 2320 1060 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {clock buffer, twice the NMOS} 2240 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1280 0 0 {name=MDAN
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 220 1250 0 1 {name=l165 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 220 1310 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1280 0 0 {name=l167 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 1280 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {data buffer, minimum, light load on q} 140 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 1280 0 0 {name=MDAP
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 640 1250 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 1310 0 1 {name=l170 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 600 1280 0 0 {name=l171 sig_type=std_logic lab=q}
C {lab_pin.sym} 640 1280 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {data buffer, twice the NMOS} 560 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1280 0 0 {name=MDBN
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 1060 1250 0 1 {name=l173 sig_type=std_logic lab=data}
C {lab_pin.sym} 1060 1310 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1280 0 0 {name=l175 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 1060 1280 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {data buffer, minimum} 980 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1460 1280 0 0 {name=MDBP
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1480 1250 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1310 0 1 {name=l178 sig_type=std_logic lab=data}
C {lab_pin.sym} 1440 1280 0 0 {name=l179 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 1480 1280 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {data buffer, twice the NMOS} 1400 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1280 0 0 {name=MT1N
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 1900 1250 0 1 {name=l181 sig_type=std_logic lab=master}
C {lab_pin.sym} 1900 1310 0 1 {name=l182 sig_type=std_logic lab=data}
C {lab_pin.sym} 1860 1280 0 0 {name=l183 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 1900 1280 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {master gate, minimum} 1820 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 1280 0 0 {name=MT1P
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 2320 1250 0 1 {name=l185 sig_type=std_logic lab=data}
C {lab_pin.sym} 2320 1310 0 1 {name=l186 sig_type=std_logic lab=master}
C {lab_pin.sym} 2280 1280 0 0 {name=l187 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 2320 1280 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {master gate, minimum} 2240 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MMN1
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l189 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 220 1530 0 1 {name=l190 sig_type=std_logic lab=master_stack}
C {lab_pin.sym} 180 1500 0 0 {name=l191 sig_type=std_logic lab=master}
C {lab_pin.sym} 220 1500 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {master NAND, minimum, 10 ns phase} 140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1500 0 0 {name=MMN2
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 640 1470 0 1 {name=l193 sig_type=std_logic lab=master_stack}
C {lab_pin.sym} 640 1530 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1500 0 0 {name=l195 sig_type=std_logic lab=EN}
C {lab_pin.sym} 640 1500 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {master NAND, EN clears, minimum} 560 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 1500 0 0 {name=MMP1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1530 0 1 {name=l198 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 1020 1500 0 0 {name=l199 sig_type=std_logic lab=master}
C {lab_pin.sym} 1060 1500 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {master NAND, hvt for leakage} 980 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1460 1500 0 0 {name=MMP2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1480 1470 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1530 0 1 {name=l202 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 1440 1500 0 0 {name=l203 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1480 1500 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {master NAND, EN clears, hvt} 1400 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1880 1500 0 0 {name=MMKP1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1900 1470 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 1530 0 1 {name=l206 sig_type=std_logic lab=master_keep_p}
C {lab_pin.sym} 1860 1500 0 0 {name=l207 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 1900 1500 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {master keeper, minimum, holds only} 1820 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 1500 0 0 {name=MMKP2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 2320 1470 0 1 {name=l209 sig_type=std_logic lab=master_keep_p}
C {lab_pin.sym} 2320 1530 0 1 {name=l210 sig_type=std_logic lab=master}
C {lab_pin.sym} 2280 1500 0 0 {name=l211 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 2320 1500 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {master keeper, on while CLK low} 2240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1720 0 0 {name=MMKN1
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 220 1690 0 1 {name=l213 sig_type=std_logic lab=master}
C {lab_pin.sym} 220 1750 0 1 {name=l214 sig_type=std_logic lab=master_keep_n}
C {lab_pin.sym} 180 1720 0 0 {name=l215 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 220 1720 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {master keeper, on while CLK low} 140 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1720 0 0 {name=MMKN2
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 640 1690 0 1 {name=l217 sig_type=std_logic lab=master_keep_n}
C {lab_pin.sym} 640 1750 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1720 0 0 {name=l219 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 640 1720 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {master keeper, minimum, holds only} 560 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1720 0 0 {name=MT2N
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 1060 1690 0 1 {name=l221 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1060 1750 0 1 {name=l222 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 1020 1720 0 0 {name=l223 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1060 1720 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {slave gate, minimum} 980 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1460 1720 0 0 {name=MT2P
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1480 1690 0 1 {name=l225 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 1480 1750 0 1 {name=l226 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1440 1720 0 0 {name=l227 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 1480 1720 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {slave gate, minimum} 1400 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1720 0 0 {name=MSN
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 1900 1690 0 1 {name=l229 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 1900 1750 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 1720 0 0 {name=l231 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1900 1720 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {slave inverter, minimum} 1820 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 1720 0 0 {name=MSP
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 2320 1690 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1750 0 1 {name=l234 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 2280 1720 0 0 {name=l235 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2320 1720 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {slave inverter, hvt for leakage} 2240 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 1940 0 0 {name=MSKP1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 220 1910 0 1 {name=l237 sig_type=std_logic lab=slave_keep_p}
C {lab_pin.sym} 220 1970 0 1 {name=l238 sig_type=std_logic lab=slave}
C {lab_pin.sym} 180 1940 0 0 {name=l239 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 220 1940 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {slave keeper NAND, holds only} 140 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 1940 0 0 {name=MSKP2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 640 1910 0 1 {name=l241 sig_type=std_logic lab=slave_keep_p}
C {lab_pin.sym} 640 1970 0 1 {name=l242 sig_type=std_logic lab=slave}
C {lab_pin.sym} 600 1940 0 0 {name=l243 sig_type=std_logic lab=EN}
C {lab_pin.sym} 640 1940 0 1 {name=l244 sig_type=std_logic lab=VDD}
T {slave keeper NAND, EN clears} 560 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 1940 0 0 {name=MSKP3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1060 1910 0 1 {name=l245 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1970 0 1 {name=l246 sig_type=std_logic lab=slave_keep_p}
C {lab_pin.sym} 1020 1940 0 0 {name=l247 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1060 1940 0 1 {name=l248 sig_type=std_logic lab=VDD}
T {slave keeper, on while CLK high} 980 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1940 0 0 {name=MSKN1
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 1480 1910 0 1 {name=l249 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1480 1970 0 1 {name=l250 sig_type=std_logic lab=slave_stack1}
C {lab_pin.sym} 1440 1940 0 0 {name=l251 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 1480 1940 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {slave keeper, on while CLK high} 1400 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1940 0 0 {name=MSKN2
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 1900 1910 0 1 {name=l253 sig_type=std_logic lab=slave_stack1}
C {lab_pin.sym} 1900 1970 0 1 {name=l254 sig_type=std_logic lab=slave_stack2}
C {lab_pin.sym} 1860 1940 0 0 {name=l255 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 1900 1940 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {slave keeper, minimum, holds only} 1820 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1940 0 0 {name=MSKN3
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 2320 1910 0 1 {name=l257 sig_type=std_logic lab=slave_stack2}
C {lab_pin.sym} 2320 1970 0 1 {name=l258 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 1940 0 0 {name=l259 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2320 1940 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {slave keeper, EN clears, minimum} 2240 1990 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 140 2040 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2160 0 0 {name=MO1N
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 220 2130 0 1 {name=l117 sig_type=std_logic lab=ob1}
C {lab_pin.sym} 220 2190 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 2160 0 0 {name=l119 sig_type=std_logic lab=slave}
C {lab_pin.sym} 220 2160 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {light load on the slave node} 140 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 2160 0 0 {name=MO1P
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 640 2130 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 2190 0 1 {name=l122 sig_type=std_logic lab=ob1}
C {lab_pin.sym} 600 2160 0 0 {name=l123 sig_type=std_logic lab=slave}
C {lab_pin.sym} 640 2160 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {light load on the slave node} 560 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2160 0 0 {name=MO2N
W=0.65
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
spiceprefix=X}
C {lab_pin.sym} 1060 2130 0 1 {name=l125 sig_type=std_logic lab=ob2}
C {lab_pin.sym} 1060 2190 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2160 0 0 {name=l127 sig_type=std_logic lab=ob1}
C {lab_pin.sym} 1060 2160 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {taper} 980 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1460 2160 0 0 {name=MO2P
W=1.3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1480 2130 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 2190 0 1 {name=l130 sig_type=std_logic lab=ob2}
C {lab_pin.sym} 1440 2160 0 0 {name=l131 sig_type=std_logic lab=ob1}
C {lab_pin.sym} 1480 2160 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {taper} 1400 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2160 0 0 {name=MO3N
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
spiceprefix=X}
C {lab_pin.sym} 1900 2130 0 1 {name=l133 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1900 2190 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 2160 0 0 {name=l135 sig_type=std_logic lab=ob2}
C {lab_pin.sym} 1900 2160 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {drives inv_1 plus wire} 1820 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 2160 0 0 {name=MO3P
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
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 2320 2130 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 2190 0 1 {name=l138 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2280 2160 0 0 {name=l139 sig_type=std_logic lab=ob2}
C {lab_pin.sym} 2320 2160 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {drives inv_1 plus wire} 2240 2210 0 0 0.2 0.2 {}
