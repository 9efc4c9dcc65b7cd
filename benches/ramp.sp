crossing delay of the pixel front end on a falling PD ramp
.param vdd=1.8
VDD vdd 0 {vdd}
VSS vss 0 0
Ibias vbp vss 80n
XB1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
XB2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
VREF vref vss 0.2
VRST vrst vss pwl(0 0.5 5u 0.5 115u 0.15263)
VRSTG rst vss {vdd}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend
.tran 20n 104u
.control
run
meas tran tcross when v(pd)=0.2 fall=1
meas tran tout when v(out)='vdd/2' rise=1
let delay_us = (tout - tcross)*1e6
echo "delay_us = $&delay_us"
.endc
.end
