v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -340 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VGP}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VGN}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=EN}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=EN_B}
T {Each diode has its body tied to its gate and drain, which lowers its knee by the body effect and\\ntakes out the source's body bias. The NMOS must therefore sit in its own p-well over deep n-well.\\nThe diodes carry their current from OUT into the virtual ground on the same side, so they damp\\nthe resonator like RQ. At rest they see 0 V and their conductance stays well below 1/RX.} -400 -40 0 0 0.2 0.2 {}
T {DIODES, POSITIVE SIDE} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M1 L=0.25 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=OUTP}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=LIMP}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=OUTP}
T {amplitude set at tt} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -80 0 0 {name=M2 L=0.25 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=LIMP}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=LIMP}
C {lab_pin.sym} 20 -50 0 1 {name=l7 lab=OUTP}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=LIMP}
T {as M1, other polarity} 60 -100 0 0 0.2 0.2 {}
T {DIODES, NEGATIVE SIDE} 400 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M3 L=0.25 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=OUTN}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=OUTN}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=LIMN}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=OUTN}
T {as M1} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -80 0 0 {name=M4 L=0.25 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -110 0 1 {name=l13 lab=LIMN}
C {lab_pin.sym} 380 -80 0 0 {name=l14 lab=LIMN}
C {lab_pin.sym} 420 -50 0 1 {name=l15 lab=OUTN}
C {lab_pin.sym} 420 -80 0 1 {name=l16 lab=LIMN}
T {as M1} 460 -100 0 0 0.2 0.2 {}
T {ENABLE SWITCHES AT THE VIRTUAL GROUND} 800 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=M5 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l17 lab=LIMP}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 820 -170 0 1 {name=l19 lab=VGP}
C {lab_pin.sym} 820 -200 0 1 {name=l20 lab=VSS}
T {Ron far below the diodes} 860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -80 0 0 {name=M6 L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l21 lab=LIMP}
C {lab_pin.sym} 780 -80 0 0 {name=l22 lab=EN_B}
C {lab_pin.sym} 820 -50 0 1 {name=l23 lab=VGP}
C {lab_pin.sym} 820 -80 0 1 {name=l24 lab=VDD}
T {small, completes the gate} 860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=M7 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l25 lab=LIMN}
C {lab_pin.sym} 1180 -200 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 1220 -170 0 1 {name=l27 lab=VGN}
C {lab_pin.sym} 1220 -200 0 1 {name=l28 lab=VSS}
T {as M5} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -80 0 0 {name=M8 L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l29 lab=LIMN}
C {lab_pin.sym} 1180 -80 0 0 {name=l30 lab=EN_B}
C {lab_pin.sym} 1220 -50 0 1 {name=l31 lab=VGN}
C {lab_pin.sym} 1220 -80 0 1 {name=l32 lab=VDD}
T {as M6} 1260 -100 0 0 0.2 0.2 {}
