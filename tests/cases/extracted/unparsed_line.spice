* a line that is no device of an extracted netlist
.subckt pixel_frontend VDD VSS PD OUT
X0 stage1 PD tail VDD sky130_fd_pr__pfet_01v8 w=1 l=1
X1 stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 PD stage1 3e-17
Lw0 PD stage1 1n
.ends pixel_frontend
