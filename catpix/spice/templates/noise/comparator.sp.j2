comparator's own noise at the first-stage output, with both inputs held and PD held through the closed switch
* rendered by catpix/trnoise.py from catpix/spice/templates/noise/comparator.sp.j2 and {{ source }}
.param vrst={{ vrst }} vref={{ vref }}
.csparam threshold={vref}
.csparam half={vdd/2}
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
VSS vss 0 0
Ibias vbp vss {{ bias_current }}
{{ bias_diode("vbias") }}
VREF vrefsource vss dc {vref} ac 1
VNCMP vref vrefsource dc 0 {{ comparator_source }}
VRST vrst vss {{ held_v }}
VRSTG rst vss {vdd}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend

.control
{% if mode == "noise" %}
* the trip point, bisected as in the offset bench
let low = threshold - 30m
let high = threshold + 30m
set low = "$&low"
set high = "$&high"
set step = 0
while $step < 16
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
* each op opens a plot of its own, so what the next ones need is kept in variables
let trip = ($low + $high)/2
set trip = "$&trip"
echo "trip_v = $trip"
alter vrst dc = $trip
op
let target = v(xdut.stage1) - {{ margin }}
set target = "$&target"

* PD raised above the trip point until stage1 sits the margin lower
set low = "$trip"
let top = $trip + 10m
set high = "$&top"
set step = 0
while $step < 20
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vrst dc = $middle
  op
  if v(xdut.stage1) > $target
    set low = "$middle"
  else
    set high = "$middle"
  end
  let next = $step + 1
  set step = "$&next"
end
let held = ($low + $high)/2
set held = "$&held"
echo "held_v = $held"
alter vrst dc = $held
op
let stage1 = v(xdut.stage1)
echo "stage1_v = $&stage1"
noise v(xdut.stage1) VREF dec {{ points }} {{ low }} {{ high }} 1
setplot previous
* the thermal part of every device of the comparator; its flicker part is kept apart
let own = 0*frequency
let flicker = 0*frequency
{% for device in devices %}
let own = own + "{{ device }}"^2 - "{{ device }}.1overf"^2
let flicker = flicker + "{{ device }}.1overf"^2
{% endfor %}
let counterpart = sqrt(own)
let flicker = sqrt(flicker)
let total = onoise_spectrum
let gain = onoise_spectrum/inoise_spectrum
wrdata spectrum.txt counterpart total
wrdata gain.txt gain flicker
{% else %}
setseed {{ seed }}
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata waveform.txt v(xdut.stage1)
{% endif %}
.endc
.end
