offset of the pixel front end's comparator, from the trip point of a VRST sweep
.param vrst=0.5 vref=0.2
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
VSS vss 0 0
Ibias vbp vss 80n
XB1 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=0.42 l=4
XB2 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=0.42 l=4
VREF vref vss {vref}
VRST vrst vss {vrst}
VRSTG rst vss {vdd}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend

* 600 points, 0.1 mV apart and centred on VREF
.dc VRST {vref-29.95m} {vref+29.95m} 0.1m
.control
run
let half = v(vdd)[0]/2
meas dc vtrip when v(out)=$&half fall=1
let vos_mv = (vtrip - v(vref)[0])*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
