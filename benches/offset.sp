offset of the pixel front end's comparator, from the trip point found by bisection on VRST
.param vrst=0.5 vref=0.2
.csparam threshold={vref}
.csparam half={vdd/2}
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
VSS vss 0 0
Ibias vbp vss 80n
XB1 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=0.42 l=4
XB2 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=0.42 l=4
VREF vref vss {vref}
VRST vrst vss {vrst}
VRSTG rst vss {vdd}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend

* OUT is high with PD 30 mV below VREF and low 30 mV above it; 24 halvings of that
* window leave the trip point known to 4 nV. The window's ends are checked first, so a
* comparator that does not trip inside it prints no figure.
.control
let low = threshold - 30m
let high = threshold + 30m
set low = "$&low"
set high = "$&high"
alter vrst dc = $low
op
let out_low = v(out)
set out_low = "$&out_low"
alter vrst dc = $high
op
let out_high = v(out)
set out_high = "$&out_high"
set step = 0
set bracketed = 0
if $out_low > $&half
  if $out_high < $&half
    set bracketed = 1
  end
end
if $bracketed = 1
  while $step < 24
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alter vrst dc = $middle
    op
    if v(out) > $&half
      set low = "$middle"
    else
      set high = "$middle"
    end
    let next = $step + 1
    set step = "$&next"
  end
  let vos_mv = (($low + $high)/2 - threshold)*1e3
  echo "vos_mv = $&vos_mv"
end
.endc
.end
