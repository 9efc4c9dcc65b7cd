operating point of the comparator at balance, PD held at VREF through the reset switch
.param vrst=0.5 vref=0.2
VDD vdd 0 {vdd}
VSS vss 0 0
Ibias vbp vss 80n
XB1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
XB2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
VREF vref vss {vref}
VRST vrst vss {vref}
VRSTG rst vss {vdd}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend
.control
op
* probes
.endc
.end
