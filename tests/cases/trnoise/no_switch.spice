* a front end whose reset gate is not on RST
.subckt pixel_frontend VDD VSS VRST RST VREF VBP PD OUT
XMR VRST VDD PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM1 casc1 VREF tail VDD sky130_fd_pr__pfet_01v8 w=1.5 l=3
.ends
