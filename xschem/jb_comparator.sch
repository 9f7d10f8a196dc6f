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
T {OUTPUT BUFFER} 140 840 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=MO1N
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
C {lab_pin.sym} 220 930 0 1 {name=l117 sig_type=std_logic lab=ob1}
C {lab_pin.sym} 220 990 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 960 0 0 {name=l119 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 960 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {light load on qb} 140 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 960 0 0 {name=MO1P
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
C {lab_pin.sym} 640 930 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 990 0 1 {name=l122 sig_type=std_logic lab=ob1}
C {lab_pin.sym} 600 960 0 0 {name=l123 sig_type=std_logic lab=qb}
C {lab_pin.sym} 640 960 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {light load on qb} 560 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 960 0 0 {name=MO2N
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
C {lab_pin.sym} 1060 930 0 1 {name=l125 sig_type=std_logic lab=ob2}
C {lab_pin.sym} 1060 990 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 960 0 0 {name=l127 sig_type=std_logic lab=ob1}
C {lab_pin.sym} 1060 960 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {taper} 980 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1460 960 0 0 {name=MO2P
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
C {lab_pin.sym} 1480 930 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 990 0 1 {name=l130 sig_type=std_logic lab=ob2}
C {lab_pin.sym} 1440 960 0 0 {name=l131 sig_type=std_logic lab=ob1}
C {lab_pin.sym} 1480 960 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {taper} 1400 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 960 0 0 {name=MO3N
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
C {lab_pin.sym} 1900 930 0 1 {name=l133 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1900 990 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 960 0 0 {name=l135 sig_type=std_logic lab=ob2}
C {lab_pin.sym} 1900 960 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {drives inv_1 plus wire} 1820 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 960 0 0 {name=MO3P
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
C {lab_pin.sym} 2320 930 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 990 0 1 {name=l138 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2280 960 0 0 {name=l139 sig_type=std_logic lab=ob2}
C {lab_pin.sym} 2320 960 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {drives inv_1 plus wire} 2240 1010 0 0 0.2 0.2 {}
