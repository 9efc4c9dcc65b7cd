reset switch's channel noise on PD, held at VRST by the closed switch
* rendered by catpix/trnoise.py from catpix/spice/templates/noise/reset.sp.j2 and {{ source }}
.param vrst={{ vrst }} vref={{ vref }}
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
VSS vss 0 0
Ibias vbp vss {{ bias_current }}
{{ bias_diode("vbias") }}
VREF vref vss {vref}
VRST vrstsource vss dc {vrst} ac 1
VNRST vrst vrstsource dc 0 {{ reset_source }}
VRSTG rst vss {vdd}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend
.option gmin=1e-15

.control
{% if mode == "noise" %}
ac dec {{ points }} {{ low }} {{ high }}
let transfer = abs(v(pd))
meas ac bandwidth when transfer=0.7071 fall=1
echo "bandwidth_hz = $&bandwidth"
wrdata transfer.txt transfer
noise v(pd) VRST dec {{ points }} {{ low }} {{ high }} 1
setplot previous
* the switch's thermal noise: its channel and its series and body resistances
let counterpart = sqrt("{{ switch }}"^2 - "{{ switch }}.1overf"^2)
let total = onoise_spectrum
wrdata spectrum.txt counterpart total
{% else %}
setseed {{ seed }}
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata waveform.txt v(pd)
{% endif %}
.endc
.end
