reset noise of the photodiode node with the reset switch closed
.param vrst=0.5 vref=0.2
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
VSS vss 0 0
Ibias vbp vss 80n
XB1 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=0.42 l=4
XB2 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=0.42 l=4
VREF vref vss {vref}
VRST vrst vss dc {vrst} ac 1
VRSTG rst vss {vdd}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend
.noise v(pd) VRST dec 20 1 100G
.control
run
setplot noise2
let noise_mv = onoise_total*1e3
echo "noise_mv = $&noise_mv"
.endc
.end
