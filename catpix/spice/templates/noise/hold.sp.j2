shot noise of the current into PD, with the switch open and PD held near VRST by a noiseless transconductance
* rendered by catpix/trnoise.py from catpix/spice/templates/noise/hold.sp.j2 and {{ source }}
.param vrst={{ vrst }} vref={{ vref }} iph={{ photocurrent }}
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
VSS vss 0 0
Ibias vbp vss {{ bias_current }}
{{ bias_diode("vbias") }}
VREF vref vss dc {vref} ac 1
VRST vrst vss {vrst}
VRSTG rst vss 0
IPH pd vss {iph}
* the noise current is a held voltage through a noiseless transconductance
VNSHOT nshot vss dc 0 {{ shot_source }}
GSHOT pd vss nshot vss {{ shot_siemens }}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend

VHOLD hold vss {vrst}
GHOLD pd hold pd hold {{ hold_siemens }}

* .noise sees no noise in an ideal current source, so the counterpart is a resistor of
* 2kT/(qI), whose thermal noise current 4kT/R is copied into PD
RSHOT shot vss {{ shot_ohms }}
VSHOT shot vss 0
FSHOT pd vss VSHOT 1
.option gmin=1e-15

.control
{% if mode == "noise" %}
op
let leakage = {{ hold_siemens }}*(v(hold) - v(pd)) - {{ photocurrent }}
{% if dark %}
* the dark current is far below the photocurrent, so the hold is weakened in proportion
* to give PD the photocurrent case's noise on a slower pole
let siemens = {{ hold_siemens }}*leakage/{{ reference_current }}
set siemens = "$&siemens"
alter ghold gain = $siemens
op
let leakage = $siemens*(v(hold) - v(pd))
let ohms = 2*{{ boltzmann }}*{{ kelvin }}/({{ charge }}*leakage)
alter rshot resistance = $&ohms
echo "hold_s = $siemens"
echo "shot_ohms = $&ohms"
{% endif %}
echo "leakage_a = $&leakage"
noise v(pd) VREF dec {{ points }} {{ low }} {{ high }} 1
setplot previous
let counterpart = "onoise_rshot_thermal"
let total = onoise_spectrum
wrdata spectrum.txt counterpart total
{% else %}
setseed {{ seed }}
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata waveform.txt v(pd)
{% endif %}
.endc
.end
