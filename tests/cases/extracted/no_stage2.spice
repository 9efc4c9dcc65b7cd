* a netlist in which the second stage is missing
.subckt pixel_frontend VDD VSS PD OUT
X0 stage1 PD tail VDD sky130_fd_pr__pfet_01v8 w=1 l=1
Cw0 PD stage1 3e-17
Cw1 PD OUT 1e-18
.ends pixel_frontend
