.subckt cell VDD VSS A B Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.29 ps=2.58 w=4 l=0.5
X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58
+ ps=4.29 w=4 l=0.5
X3 Y B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X4 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X5 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=2 l=0.5
X6 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=3 l=0.5
X7 A Y sky130_fd_pr__cap_mim_m3_1 l=16 w=16
Cw0 Y VSS 1.5e-15
.ends
