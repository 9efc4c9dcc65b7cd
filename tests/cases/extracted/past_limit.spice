* PD couples to stage1 just past the limit, in two pieces and both orders
.subckt pixel_frontend VDD VSS PD OUT
X0 stage1 PD tail VDD sky130_fd_pr__pfet_01v8 w=1 l=1
X1 stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
Rw0 PD PD__label2xt1 12.5
Cw0 PD__label2xt1 stage1__a_1_2n0 3e-17
Cw1 stage1 PD 2.01e-17
Cw2 PD stage2 0.049f
Cw3 OUT PD 10a
.ends pixel_frontend
