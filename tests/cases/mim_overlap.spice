.subckt cell VDD VSS OUTP OUTN SENSE zn
X0 OUTN zn sky130_fd_pr__cap_mim_m3_1 l=32 w=32
X1 SENSE OUTP sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X2 VSS SENSE sky130_fd_pr__cap_mim_m3_1 l=30
+ w=30
X3 VDD OUTN OUTP VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
Cw0 OUTN zn 8.7379e-14
Cw1 OUTP SENSE 22.778f
Cw2 SENSE VSS 9.56137e-14
Cw3 OUTN VSS 1.70134e-14
Cw4 zn VSS 2.00794e-14
Cw5 OUTN OUTP 1.62315e-14
.ends
