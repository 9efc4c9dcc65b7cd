* a front end of a reset switch and no comparator
.subckt pixel_frontend VDD VSS VRST RST VREF VBP PD OUT
XMR VRST RST PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD1 VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
.ends
