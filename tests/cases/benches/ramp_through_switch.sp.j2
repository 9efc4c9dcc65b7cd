crossing delay with PD held through the closed reset switch while VRST falls
.param vrst={{ vrst }} vref={{ vref }} slope={0.3/95u} step_fall=0.6m
.param tfall={1.2*(vrst-vref)/slope} tstop={5u+(vrst-vref)/slope+4u} tmax={step_fall/slope}
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
VSS vss 0 0
Ibias vbp vss {{ bias_current }}
{{ bias_diode("vbias") }}
VREF vref vss {vref}
VRST vrst vss pwl(0 {vrst} 5u {vrst} {5u+tfall} {vrst-slope*tfall})
VRSTG rst vss {vdd}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend
* the ramp bench's step control
.option reltol=1e-4 chgtol=1e-18 trtol=1
.tran 20n {tstop} 0 {tmax}
.control
run
let half = v(vdd)[0]/2
meas tran tcross when v(pd)=v(vref) fall=1
meas tran tout when v(out)=$&half rise=1
meas tran stage1_start find v(xdut.stage1) at=tcross
meas tran stage1_fire find v(xdut.stage1) at=tout
let delay_us = (tout-tcross)*1e6
let stage1_rise_v = stage1_fire-stage1_start
echo "delay_us = $&delay_us"
echo "stage1_rise_v = $&stage1_rise_v"
.endc
.end
