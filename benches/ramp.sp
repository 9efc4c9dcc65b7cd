crossing delay of the pixel front end, with PD floating and discharged by a photocurrent
.param vrst=0.5 vref=0.2 iph=1n
.param tstep=20u vstep=10m
.csparam threshold={vref}
.csparam slope_wanted={0.3/95u}
.csparam step_start={tstep}
.csparam step_end={tstep+100n}
.csparam step_size={vstep}
.csparam step_seen={tstep+5u}
.csparam before_step={tstep-1u}
VDD vdd0 0 {vdd}
VSTEP vdd vdd0 pwl(0 0 1 0)
VSS vss 0 0
Ibias vbp vss 80n
XB1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
XB2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
* VREF is a fixed fraction of VDD, as a tap of the trim DAC's string gives it
EREF vref vss vdd vss {vref/vdd}
VRST vrst vss {vrst}
VRSTG rst vss pwl(0 {vdd} 2u {vdd} 2.01u 0)
IPH pd vss {iph}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend
.option gmin=1e-15

* PD floats as in the pixel, so whatever the comparator pushes back onto PD while it
* decides slows PD. A closed reset switch would absorb that charge and hide the delay.
.control
let band_top = threshold + 40m
let band_bottom = threshold + 20m
let band_stop = threshold + 10m

* two runs find the photocurrent that makes PD fall 0.3 V in 95 us between 40 mV and
* 20 mV above VREF. The slope is affine in the photocurrent, because the dark current
* adds to it, so the second run's slope corrects the first one's estimate.
stop when v(pd) < $&band_stop
tran 20n 140u
meas tran ttop_a when v(pd)=$&band_top fall=1
meas tran tbottom_a when v(pd)=$&band_bottom fall=1
delete all
let current_a = @iph[dc]
let slope_a = 20m/(tbottom_a-ttop_a)
let current_b = current_a*slope_wanted/slope_a
set current_a = "$&current_a"
set slope_a = "$&slope_a"
set current_b = "$&current_b"
alter iph dc = $current_b
tran 20n 140u
meas tran ttop_b when v(pd)=$&band_top fall=1
meas tran tbottom_b when v(pd)=$&band_bottom fall=1
let slope_b = 20m/(tbottom_b-ttop_b)
let current = $current_b + (slope_wanted-slope_b)*($current_b - $current_a)/(slope_b - $slope_a)
set current = "$&current"

* the crossing: a stall before PD reaches VREF is seen against the line through the
* 40 mV and 20 mV points, which reaches VREF at the extrapolated crossing
alter iph dc = $current
tran 20n 140u
let half = v(vdd)[0]/2
meas tran ttop when v(pd)=$&band_top fall=1
meas tran tbottom when v(pd)=$&band_bottom fall=1
meas tran tcross when v(pd)=v(vref) fall=1
meas tran tout when v(out)=$&half rise=1
let textrapolated = 2*tbottom - ttop
let iph_pa = $current*1e12
let slope_mv_us = 20m/(tbottom-ttop)*1e-3
let approach_mv_us = 20m/(tcross-tbottom)*1e-3
let delay_cross_us = (tout-tcross)*1e6
let delay_extrapolated_us = (tout-textrapolated)*1e6
let delay_us = max(delay_cross_us, delay_extrapolated_us)
echo "iph_pa = $&iph_pa"
echo "slope_mv_us = $&slope_mv_us"
echo "approach_mv_us = $&approach_mv_us"
echo "delay_cross_us = $&delay_cross_us"
echo "delay_extrapolated_us = $&delay_extrapolated_us"
echo "delay_us = $&delay_us"

* OUT must stay high once it has risen; its lowest level afterwards shows a second edge
let settle_start = tout + 20n
let settle_stop = tout + 20u
meas tran out_low min v(out) from=$&settle_start to=$&settle_stop
let out_after_v = out_low
echo "out_after_v = $&out_after_v"
set tcross = "$&tcross"

* how far the comparator's nodes move from the extrapolated crossing to the OUT edge
meas tran pd_start find v(pd) at=$&textrapolated
meas tran pd_fire find v(pd) at=$&tout
meas tran stage1_start find v(xdut.stage1) at=$&textrapolated
meas tran stage1_fire find v(xdut.stage1) at=$&tout
meas tran tail_start find v(xdut.tail) at=$&textrapolated
meas tran tail_fire find v(xdut.tail) at=$&tout
let pd_fall_mv = (pd_start-pd_fire)*1e3
let stage1_rise_v = stage1_fire-stage1_start
let tail_rise_mv = (tail_fire-tail_start)*1e3
echo "pd_fall_mv = $&pd_fall_mv"
echo "stage1_rise_v = $&stage1_rise_v"
echo "tail_rise_mv = $&tail_rise_mv"
meas tran pd_unstepped find v(pd) at=$&step_seen
set pd_unstepped = "$&pd_unstepped"

* VDD steps up by 10 mV between the end of reset and the crossing; VREF follows it
* by its own fraction, PD by its capacitance to VDD over C_PD
alter @vstep[pwl] = [ 0 0 $&step_start 0 $&step_end $&step_size ]
tran 20n 140u
meas tran tcross_step when v(pd)=v(vref) fall=1
meas tran pd_stepped find v(pd) at=$&step_seen
meas tran vref_before find v(vref) at=$&before_step
meas tran vref_after find v(vref) at=$&step_seen
let vdd_step_shift_us = (tcross_step - $tcross)*1e6
let vdd_step_pd_mv = (pd_stepped - $pd_unstepped)*1e3
let vdd_step_vref_mv = (vref_after - vref_before)*1e3
echo "vdd_step_shift_us = $&vdd_step_shift_us"
echo "vdd_step_pd_mv = $&vdd_step_pd_mv"
echo "vdd_step_vref_mv = $&vdd_step_vref_mv"
.endc
.end
