supply current of the pixel front end in both comparator states and across a crossing
.param vrst=0.5 vref=0.2
.csparam above={vref+50m}
.csparam below={vref-50m}
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
VSS vss 0 0
Ibias vbp vss 80n
XB1 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=0.42 l=4
XB2 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=0.42 l=4
VREF vref vss {vref}
VRST vrst vss dc {vref} pwl(0 {vref+30m} 2u {vref+30m} 21u {vref-30m})
VRSTG rst vss {vdd}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend

* the bias diode has its own supply, so VDD carries the front end's current alone
.control
alter vrst dc = $&above
op
let idd = -i(vdd)*1e6
let tail = v(xdut.tail)
echo "idd_above_ua = $&idd"
echo "tail_above_v = $&tail"
set above = "$&idd"

alter vrst dc = $&below
op
let idd = -i(vdd)*1e6
let tail = v(xdut.tail)
echo "idd_below_ua = $&idd"
echo "tail_below_v = $&tail"
set below = "$&idd"

* mean current from PD crossing VREF until OUT has all but settled high
tran 10n 21u
let threshold = v(vref)[0]
let high = 0.9*v(vdd)[0]
meas tran tcross when v(pd)=$&threshold fall=1
meas tran tsettled when v(out)=$&high rise=1
meas tran iavg avg i(vdd) from=$&tcross to=$&tsettled
let idd = -iavg*1e6
echo "idd_crossing_ua = $&idd"
compose currents values $above $below $&idd
let idd_ua = vecmax(currents)
echo "idd_ua = $&idd_ua"
.endc
.end
