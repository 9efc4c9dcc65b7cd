crossing delay of the pixel front end, with PD discharged through VREF by a photocurrent
.param vrst=0.5 vref=0.2 iph=300p
.csparam threshold={vref}
.csparam slope_wanted={0.3/95u}
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
VSS vss 0 0
Ibias vbp vss 80n
XB1 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=0.42 l=4
XB2 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=0.42 l=4
VREF vref vss {vref}
VRST vrst vss {vrst}
VRSTG rst vss pwl(0 {vdd} 2u {vdd} 2.01u 0)
IPH pd vss {iph}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend
.option gmin=1e-15
.tran 20n 140u

* PD floats as in the pixel, so the first stage's kick through the gate-drain overlap
* of M2 acts on it. A closed reset switch would absorb that charge and hide the delay.
.control
let band_top = threshold + 40m
let band_bottom = threshold + 20m

* the first run measures the slope 40 mV to 20 mV above VREF, and the photocurrent
* is scaled so that the second run falls 0.3 V in 95 us there
run
meas tran ttop_first when v(pd)=$&band_top fall=1
meas tran tbottom_first when v(pd)=$&band_bottom fall=1
let current = @iph[dc]*slope_wanted*(tbottom_first-ttop_first)/20m
set current = "$&current"
alter iph dc = $current
run
let half = v(vdd)[0]/2
meas tran ttop when v(pd)=$&band_top fall=1
meas tran tbottom when v(pd)=$&band_bottom fall=1
meas tran tcross when v(pd)=$&threshold fall=1
meas tran tout when v(out)=$&half rise=1
let iph_pa = $current*1e12
let slope_mv_us = 20m/(tbottom-ttop)*1e-3
let approach_mv_us = 20m/(tcross-tbottom)*1e-3
let delay_us = (tout-tcross)*1e6
echo "iph_pa = $&iph_pa"
echo "slope_mv_us = $&slope_mv_us"
echo "approach_mv_us = $&approach_mv_us"
echo "delay_us = $&delay_us"
.endc
.end
