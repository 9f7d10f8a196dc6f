.subckt jb_network INP INN OUT1P VG1P VSS
xr1p_1 INP r1p_1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1p_2 r1p_1 VG1P VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrxp_1 OUT1P rxp_1 VSS sky130_fd_pr__res_high_po W=1.41 L=85.65 mult=1 m=1
.ends
