.subckt jb_network VDD VSS INP INN OUT1P OUT1N OUT2P OUT2N VG1P VG1N VG2P VG2N CROSS CROSS_B SET2 SET2_B
+ EN1 EN1_B IREF IREF2 EN EN_B

* FIRST INTEGRATOR AND ITS LIMITER, SETTING 1
xlimiter VDD VSS OUT1P OUT1N VG1P VG1N EN1 EN1_B IREF jb_limiter
xc1p_1 VG1P OUT1P sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xc1p_2 VG1P OUT1P sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xc1p_3 VG1P OUT1P sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xc1p_4 VG1P OUT1P sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xc1n_1 VG1N OUT1N sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xc1n_2 VG1N OUT1N sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xc1n_3 VG1N OUT1N sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xc1n_4 VG1N OUT1N sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* SECOND INTEGRATOR AND ITS LIMITER, SETTING 2
* RL caps the second limiter's slope at 1/RL. Its current pulses lower the frequency of setting 2 with the
* square of their harmonics over the loaded Q of 1.4, raising the count ratio 3.7% without RL and 1.7% with it.
xlimiter2 VDD VSS limp limn VG2P VG2N SET2 SET2_B IREF2 jb_limiter
xc2p_1 VG2P OUT2P sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xc2p_2 VG2P OUT2P sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xc2p_3 VG2P OUT2P sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xc2p_4 VG2P OUT2P sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xc2n_1 VG2N OUT2N sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xc2n_2 VG2N OUT2N sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xc2n_3 VG2N OUT2N sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xc2n_4 VG2N OUT2N sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* SWITCHES AT THE VIRTUAL GROUNDS
xtestsw VDD VSS CROSS CROSS_B VG1P VG1N VG2P VG2N rqp rqn rxp rxn r1p r1n r2p r2n r3p r3n SET2 SET2_B
+ ryp ryn rx2p rx2n EN EN_B jb_testsw

* RESISTORS
* Every string but RX is made of one 2 kOhm unit (W = 2.85 um, L = 16.32 um), so the ratios that set Q and the
* count ratio of the two test settings hold over process.
* input, R1
xr1p_1 INP r1p_1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1p_2 r1p_1 r1p_2 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1p_3 r1p_2 r1p_3 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1p_4 r1p_3 r1p_4 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1p_5 r1p_4 r1p_5 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1p_6 r1p_5 r1p_6 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1p_7 r1p_6 r1p_7 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1p_8 r1p_7 r1p_8 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1p_9 r1p_8 r1p_9 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1p_10 r1p_9 r1p VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1n_1 INN r1n_1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1n_2 r1n_1 r1n_2 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1n_3 r1n_2 r1n_3 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1n_4 r1n_3 r1n_4 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1n_5 r1n_4 r1n_5 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1n_6 r1n_5 r1n_6 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1n_7 r1n_6 r1n_7 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1n_8 r1n_7 r1n_8 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1n_9 r1n_8 r1n_9 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr1n_10 r1n_9 r1n VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
* crossed feedback, R2
xr2p_1 OUT2N r2p_1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2p_2 r2p_1 r2p_2 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2p_3 r2p_2 r2p_3 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2p_4 r2p_3 r2p_4 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2p_5 r2p_4 r2p_5 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2p_6 r2p_5 r2p_6 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2p_7 r2p_6 r2p_7 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2p_8 r2p_7 r2p_8 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2p_9 r2p_8 r2p_9 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2p_10 r2p_9 r2p VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2n_1 OUT2P r2n_1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2n_2 r2n_1 r2n_2 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2n_3 r2n_2 r2n_3 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2n_4 r2n_3 r2n_4 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2n_5 r2n_4 r2n_5 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2n_6 r2n_5 r2n_6 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2n_7 r2n_6 r2n_7 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2n_8 r2n_7 r2n_8 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2n_9 r2n_8 r2n_9 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr2n_10 r2n_9 r2n VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
* between the integrators, R3
xr3p_1 OUT1P r3p_1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3p_2 r3p_1 r3p_2 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3p_3 r3p_2 r3p_3 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3p_4 r3p_3 r3p_4 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3p_5 r3p_4 r3p_5 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3p_6 r3p_5 r3p_6 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3p_7 r3p_6 r3p_7 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3p_8 r3p_7 r3p_8 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3p_9 r3p_8 r3p_9 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3p_10 r3p_9 r3p VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3n_1 OUT1N r3n_1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3n_2 r3n_1 r3n_2 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3n_3 r3n_2 r3n_3 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3n_4 r3n_3 r3n_4 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3n_5 r3n_4 r3n_5 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3n_6 r3n_5 r3n_6 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3n_7 r3n_6 r3n_7 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3n_8 r3n_7 r3n_8 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3n_9 r3n_8 r3n_9 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xr3n_10 r3n_9 r3n VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
* damping, RQ = 0.70 R
xrqp_1 OUT1P rqp_1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrqp_2 rqp_1 rqp_2 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrqp_3 rqp_2 rqp_3 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrqp_4 rqp_3 rqp_4 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrqp_5 rqp_4 rqp_5 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrqp_6 rqp_5 rqp_6 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrqp_7 rqp_6 rqp VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrqn_1 OUT1N rqn_1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrqn_2 rqn_1 rqn_2 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrqn_3 rqn_2 rqn_3 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrqn_4 rqn_3 rqn_4 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrqn_5 rqn_4 rqn_5 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrqn_6 rqn_5 rqn_6 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrqn_7 rqn_6 rqn VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
* crossed damping of setting 2, RY = 2 RQ, so the net damping at VG1 is that of 2 RQ
xryp_1 OUT1N ryp_1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryp_2 ryp_1 ryp_2 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryp_3 ryp_2 ryp_3 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryp_4 ryp_3 ryp_4 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryp_5 ryp_4 ryp_5 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryp_6 ryp_5 ryp_6 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryp_7 ryp_6 ryp_7 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryp_8 ryp_7 ryp_8 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryp_9 ryp_8 ryp_9 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryp_10 ryp_9 ryp_10 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryp_11 ryp_10 ryp_11 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryp_12 ryp_11 ryp_12 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryp_13 ryp_12 ryp_13 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryp_14 ryp_13 ryp VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryn_1 OUT1P ryn_1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryn_2 ryn_1 ryn_2 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryn_3 ryn_2 ryn_3 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryn_4 ryn_3 ryn_4 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryn_5 ryn_4 ryn_5 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryn_6 ryn_5 ryn_6 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryn_7 ryn_6 ryn_7 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryn_8 ryn_7 ryn_8 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryn_9 ryn_8 ryn_9 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryn_10 ryn_9 ryn_10 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryn_11 ryn_10 ryn_11 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryn_12 ryn_11 ryn_12 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryn_13 ryn_12 ryn_13 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xryn_14 ryn_13 ryn VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
* crossed test resistor of setting 1, RX = 10 RQ, in seven 20 kOhm segments
xrxp_1 OUT1N rxp_1 VSS sky130_fd_pr__res_high_po W=1.41 L=85.65 mult=1 m=1
xrxp_2 rxp_1 rxp_2 VSS sky130_fd_pr__res_high_po W=1.41 L=85.65 mult=1 m=1
xrxp_3 rxp_2 rxp_3 VSS sky130_fd_pr__res_high_po W=1.41 L=85.65 mult=1 m=1
xrxp_4 rxp_3 rxp_4 VSS sky130_fd_pr__res_high_po W=1.41 L=85.65 mult=1 m=1
xrxp_5 rxp_4 rxp_5 VSS sky130_fd_pr__res_high_po W=1.41 L=85.65 mult=1 m=1
xrxp_6 rxp_5 rxp_6 VSS sky130_fd_pr__res_high_po W=1.41 L=85.65 mult=1 m=1
xrxp_7 rxp_6 rxp VSS sky130_fd_pr__res_high_po W=1.41 L=85.65 mult=1 m=1
xrxn_1 OUT1P rxn_1 VSS sky130_fd_pr__res_high_po W=1.41 L=85.65 mult=1 m=1
xrxn_2 rxn_1 rxn_2 VSS sky130_fd_pr__res_high_po W=1.41 L=85.65 mult=1 m=1
xrxn_3 rxn_2 rxn_3 VSS sky130_fd_pr__res_high_po W=1.41 L=85.65 mult=1 m=1
xrxn_4 rxn_3 rxn_4 VSS sky130_fd_pr__res_high_po W=1.41 L=85.65 mult=1 m=1
xrxn_5 rxn_4 rxn_5 VSS sky130_fd_pr__res_high_po W=1.41 L=85.65 mult=1 m=1
xrxn_6 rxn_5 rxn_6 VSS sky130_fd_pr__res_high_po W=1.41 L=85.65 mult=1 m=1
xrxn_7 rxn_6 rxn VSS sky130_fd_pr__res_high_po W=1.41 L=85.65 mult=1 m=1
* crossed start resistor of setting 2, RX2 = R
xrx2p_1 OUT2N rx2p_1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2p_2 rx2p_1 rx2p_2 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2p_3 rx2p_2 rx2p_3 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2p_4 rx2p_3 rx2p_4 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2p_5 rx2p_4 rx2p_5 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2p_6 rx2p_5 rx2p_6 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2p_7 rx2p_6 rx2p_7 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2p_8 rx2p_7 rx2p_8 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2p_9 rx2p_8 rx2p_9 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2p_10 rx2p_9 rx2p VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2n_1 OUT2P rx2n_1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2n_2 rx2n_1 rx2n_2 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2n_3 rx2n_2 rx2n_3 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2n_4 rx2n_3 rx2n_4 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2n_5 rx2n_4 rx2n_5 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2n_6 rx2n_5 rx2n_6 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2n_7 rx2n_6 rx2n_7 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2n_8 rx2n_7 rx2n_8 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2n_9 rx2n_8 rx2n_9 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrx2n_10 rx2n_9 rx2n VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
* second limiter's series resistor, RL = R/2
xrlp_1 OUT2P rlp_1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrlp_2 rlp_1 rlp_2 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrlp_3 rlp_2 rlp_3 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrlp_4 rlp_3 rlp_4 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrlp_5 rlp_4 limp VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrln_1 OUT2N rln_1 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrln_2 rln_1 rln_2 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrln_3 rln_2 rln_3 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrln_4 rln_3 rln_4 VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1
xrln_5 rln_4 limn VSS sky130_fd_pr__res_high_po W=2.85 L=16.32 mult=1 m=1

* ESTIMATED WIRING
cwire_vg1p VG1P VSS 50f
cwire_vg1n VG1N VSS 50f
cwire_vg2p VG2P VSS 50f
cwire_vg2n VG2N VSS 50f
cwire_out1p OUT1P VSS 30f
cwire_out1n OUT1N VSS 30f
cwire_OUTP OUT2P VSS 30f
cwire_OUTN OUT2N VSS 30f

.ends jb_network
