crossing delay with PD held through the closed reset switch while VRST falls
.param vrst={{ vrst }} vref={{ vref }}
.param tstop={5u+95u*(vrst-vref)/0.3+4u}
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
VSS vss 0 0
Ibias vbp vss {{ bias_current }}
{{ bias_diode("vbias") }}
VREF vref vss {vref}
VRST vrst vss pwl(0 {vrst} 5u {vrst} 115u {vrst-0.3*110/95})
VRSTG rst vss {vdd}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend
.tran 20n {tstop}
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
