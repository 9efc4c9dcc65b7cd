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

* The noise is integrated up to ten times the reset switch's bandwidth on C_PD, which
* holds 97 % of the sampled kT/C. Beyond it the extracted resistance of the photodiode's
* diffusion and of the wiring adds the thermal noise of its own pieces, which the switch
* does not sample and the comparator does not see.
.control
ac dec 50 1k 100G
let gain = abs(v(pd))
meas ac bandwidth when gain=0.7071 fall=1
let top = 10*bandwidth
let bandwidth_mhz = bandwidth/1e6
echo "bandwidth_mhz = $&bandwidth_mhz"
noise v(pd) VRST dec 20 1 $&top
setplot noise2
let noise_mv = onoise_total*1e3
echo "noise_mv = $&noise_mv"
.endc
.end
