* PD couples to OUT by exactly the limit, in two pieces and both orders
.subckt pixel_frontend VDD VSS PD OUT
X0 stage1 PD tail VDD sky130_fd_pr__pfet_01v8 w=1 l=1
X1 stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X2 OUT stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
Rw0 PD PD__label2xt1 12.5
Cw0 PD__label2xt1 OUT__a_3_4n0 3e-17
Cw1 OUT PD 2e-17
Cw2 PD stage1 0.049f
Cw3 stage2 PD 10a
.ends pixel_frontend
