operating points of the reset switch with PD at VRST, and of the tail with PD above VREF
.param vrst={{ vrst }} vref={{ vref }}
.csparam above={vref+50m}
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
VSS vss 0 0
Ibias vbp vss {{ bias_current }}
{{ bias_diode("vbias") }}
VREF vref vss {vref}
VRST vrst vss {vrst}
VRSTG rst vss {vdd}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend
.control
op
let reset_vth = @m.xdut.xmr.msky130_fd_pr__nfet_01v8[vth]
let reset_cgso = @m.xdut.xmr.msky130_fd_pr__nfet_01v8[cgso]
let reset_pd = v(pd)
echo "reset_vth = $&reset_vth"
echo "reset_cgso = $&reset_cgso"
echo "reset_pd = $&reset_pd"

* the supply bench's first state
alter vrst dc = $&above
op
let tail_vds = @m.xdut.xm5_1.msky130_fd_pr__pfet_01v8[vds]
let supply_v = v(vdd)
echo "tail_vds = $&tail_vds"
echo "supply_v = $&supply_v"
.endc
.end
