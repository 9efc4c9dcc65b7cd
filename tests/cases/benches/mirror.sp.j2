tail and second-stage currents of the comparator against the bias diode, at the balanced point
.param vrst={{ vrst }} vref={{ vref }}
.csparam threshold={vref}
.csparam half={vdd/2}
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
VSS vss 0 0
Ibias vbp vss {{ bias_current }}
{{ bias_diode("vbias") }}
VREF vref vss {vref}
VRST vrst vss {vrst}
VRSTG rst vss {vdd}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend

* the first stage's output balances where stage2 sits at mid-supply, M7 then in saturation
.control
let low = threshold - 5m
let high = threshold + 5m
dc vrst $&low $&high 0.1m
meas dc coarse when v(out)=$&half fall=1
let low = coarse - 0.2m
let high = coarse + 0.2m
dc vrst $&low $&high 2u
meas dc balance when v(xdut.stage2)=$&half rise=1
alter vrst dc = $&balance
op
let bias = 0
{% for name in bias_names %}let bias = bias+abs(@m.{{ name }}.msky130_fd_pr__pfet_01v8[id])
{% endfor %}let tail = 0
{% for name in tail_names %}let tail = tail+abs(@m.xdut.{{ name }}.msky130_fd_pr__pfet_01v8[id])
{% endfor %}let second = 0
{% for name in second_names %}let second = second+abs(@m.xdut.{{ name }}.msky130_fd_pr__pfet_01v8[id])
{% endfor %}let bias_na = bias*1e9
let tail_ratio = tail/bias
let second_ratio = second/bias
let stage2_v = v(xdut.stage2)
echo "bias_na = $&bias_na"
echo "tail_ratio = $&tail_ratio"
echo "second_ratio = $&second_ratio"
echo "stage2_v = $&stage2_v"
.endc
.end
