device weights of the comparator's offset: the trip point's shift for a source in series with the gates of each device
* the sizer's deck, rendered by catpix/size.py from catpix/spice/templates/size/weights.sp.j2
* The netlist holds a 0 V source in series with the gates of each device (vw_NAME). The
* trip point is found by bisection on VRST with the switch closed, as in the offset bench,
* first with every source at 0 V and then with one source at {{ step_mv }} mV at a time.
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
.control
{% for name in ["base"] + groups %}
{% if name != "base" %}alter v.xdut.vw_{{ name }} dc = {{ step_mv }}m
{% endif %}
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
  while $step < 20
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
  let trip_{{ name }}_mv = (($low + $high)/2 - threshold)*1e3
  echo "trip_{{ name }}_mv = $&trip_{{ name }}_mv"
end
{% if name != "base" %}alter v.xdut.vw_{{ name }} dc = 0
{% endif %}
{% endfor %}
.endc
.end
