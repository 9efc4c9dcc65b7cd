* a front end of one reset switch and two comparator devices, for the noise names
.subckt pixel_frontend VDD VSS VRST RST VREF VBP PD OUT
XMR VRST RST PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM1 casc1 VREF tail VDD sky130_fd_pr__pfet_01v8 w=1.5 l=3
XM6 stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.68
XC1 PD VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
