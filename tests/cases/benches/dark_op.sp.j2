leakage of PD held just below the reset level with the reset switch open
.param vrst={{ vrst }} vref={{ vref }} hold={vrst}
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
VSS vss 0 0
Ibias vbp vss {{ bias_current }}
{{ bias_diode("vbias") }}
VREF vref vss {vref}
VRST vrst vss {vrst}
VRSTG rst vss 0
VHOLD pd vss {hold}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend
.option gmin=1e-15
.control
op
let dark_pa = -i(vhold)*1e12
echo "dark_pa = $&dark_pa"
.endc
.end
