crossing delay with PD held through the closed reset switch while VRST falls
.param vrst=0.5 vref=0.2
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
VSS vss 0 0
Ibias vbp vss 80n
XB1 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=0.42 l=4
XB2 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=0.42 l=4
VREF vref vss {vref}
VRST vrst vss pwl(0 {vrst} 5u {vrst} 115u {vrst-0.3*110/95})
VRSTG rst vss {vdd}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend
.tran 20n 104u
.control
run
let half = v(vdd)[0]/2
meas tran tcross when v(pd)=v(vref) fall=1
meas tran tout when v(out)=$&half rise=1
let delay_us = (tout-tcross)*1e6
echo "delay_us = $&delay_us"
.endc
.end
