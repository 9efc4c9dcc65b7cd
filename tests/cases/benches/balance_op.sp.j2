operating point of the comparator at balance, PD held at VREF through the reset switch
.param vrst={{ vrst }} vref={{ vref }}
VDD vdd 0 {vdd}
VSS vss 0 0
Ibias vbp vss {{ bias_current }}
{{ bias_diode("vdd") }}
VREF vref vss {vref}
VRST vrst vss {vref}
VRSTG rst vss {vdd}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend
.control
op
* probes
.endc
.end
