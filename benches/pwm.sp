integration of the pixel front end from a discharged photodiode, at two photocurrents and in the dark
.param vrst=0.5 vref=0.2 iph=700p iph2=1.4n
.param treset=2u tfall=1n pdstart=0
.csparam threshold={vref}
.csparam reset_level={vrst}
.csparam treset={treset}
.csparam settled={treset+tfall+100n}
.csparam photocurrent={iph}
.csparam photocurrent2={iph2}
.csparam half={vdd/2}
.csparam force_start={treset+tfall+1u}
.csparam force_stop={treset+tfall+3u}
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
VSS vss 0 0
Ibias vbp vss 80n
XB1 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=0.42 l=4
XB2 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=0.42 l=4
VREF vref vss {vref}
VRST vrst vss {vrst}
VRSTG rst vss pwl(0 {vdd} {treset} {vdd} {treset+tfall} 0)
IPH pd vss {iph}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend

* drives PD in the window-charge run only, and is open (1e30 ohm) in the others
Rforce pd force 1e30
Vforce force vss pwl(0 {vrst} 1 {vrst})

.ic v(pd)={pdstart}
.option gmin=1e-15

.control
* dark: effective reset level and the leakage slope just below it. The leakage is
* about 10 fA when cold, so the run lasts seconds to see PD fall by 3 mV.
alter iph dc = 0
tran 1m 10
meas tran pd_dark find v(pd) at=$&settled
let below1 = pd_dark - 1m
let below3 = pd_dark - 3m
meas tran tdark1 when v(pd)=$&below1 fall=1 td=$&settled
meas tran tdark3 when v(pd)=$&below3 fall=1 td=$&settled
let dark_slope = 2m/(tdark3-tdark1)
let pedestal_mv = (reset_level-pd_dark)*1e3
echo "pedestal_mv = $&pedestal_mv"
set veff = "$&pd_dark"
set dark_slope = "$&dark_slope"

* first photocurrent: reset settling, integration time and the slope below reset
alter iph dc = $&photocurrent
tran 20n 140u
let top = $veff - 5m
let bottom = $veff - 30m
meas tran pd_end find v(pd) at=$&treset
meas tran trst when v(rst)=$&half fall=1
meas tran tout when v(out)=$&half rise=1 td=$&settled
meas tran tfirst_top when v(pd)=$&top fall=1 td=$&settled
meas tran tfirst_bottom when v(pd)=$&bottom fall=1 td=$&settled
let reset_error_mv = abs(pd_end-reset_level)*1e3
let tint_us = (tout-trst)*1e6
let iph_pa = photocurrent*1e12
let slope = 25m/(tfirst_bottom-tfirst_top)
echo "reset_error_mv = $&reset_error_mv"
echo "tint_us = $&tint_us"
echo "iph_pa = $&iph_pa"
set slope = "$&slope"

* second photocurrent: the same slope, so the dark current drops out of the difference
alter iph dc = $&photocurrent2
tran 20n 30u
let top = $veff - 5m
let bottom = $veff - 30m
meas tran tsecond_top when v(pd)=$&top fall=1 td=$&settled
meas tran tsecond_bottom when v(pd)=$&bottom fall=1 td=$&settled
let slope2 = 25m/(tsecond_bottom-tsecond_top)
let cpd_reset = (photocurrent2-photocurrent)/(slope2-$slope)
let cpd_reset_ff = cpd_reset*1e15
let dark_pa = cpd_reset*$dark_slope*1e12
echo "cpd_reset_ff = $&cpd_reset_ff"
echo "dark_pa = $&dark_pa"

* window charge: PD driven from the effective reset level down to VREF in 2 us
alter iph dc = 0
alter rforce resistance = 1k
alter @vforce[pwl] = [ 0 $veff $&force_start $veff $&force_stop $&threshold ]
tran 1n $&force_stop
meas tran qforce integ i(vforce) from=$&force_start to=$&force_stop
let window_charge_fc = qforce*1e15
echo "window_charge_fc = $&window_charge_fc"
.endc
.end
