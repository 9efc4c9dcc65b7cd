operating point of the comparator at balance, PD held at VREF through the closed reset switch
* the sizer's deck, rendered by catpix/size.py from catpix/spice/templates/size/balance.sp.j2
.param vrst={{ vrst }} vref={{ vref }}
VDD vdd 0 {vdd}
* the bias diode has its own supply, so that I(VDD) is the front end's own current
VBIAS vbias 0 {vdd}
VSS vss 0 0
Ibias vbp vss {{ bias_current }}
{{ bias_diode("vbias") }}
VREF vref vss {vref}
VRST vrst vss {vref}
VRSTG rst vss {vdd}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend
.control
op
let idd_ua = -i(vdd)*1e6
let vdd_v = v(vdd)
let tail_v = v(xdut.tail)
let stage1_v = v(xdut.stage1)
echo "idd_ua = $&idd_ua"
echo "vdd_v = $&vdd_v"
echo "tail_v = $&tail_v"
echo "stage1_v = $&stage1_v"
{{ probes }}
.endc
.end
