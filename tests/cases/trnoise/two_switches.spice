* a front end with two nfets on RST
.subckt pixel_frontend VDD VSS VRST RST VREF VBP PD OUT
XMR_1 VRST RST PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMR_2 VRST RST PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM1 casc1 VREF tail VDD sky130_fd_pr__pfet_01v8 w=1.5 l=3
.ends
