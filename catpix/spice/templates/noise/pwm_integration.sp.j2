integration of the pixel front end from PD's sampled reset level, with transient noise from every source
* rendered by catpix/trnoise.py from catpix/spice/templates/noise/pwm_integration.sp.j2 and {{ source }}
.param vrst={{ vrst }} vref={{ vref }} iph={{ photocurrent }}
.csparam half={vdd/2}
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
VSS vss 0 0
Ibias vbp vss {{ bias_current }}
{{ bias_diode("vbias") }}
VREF vrefsource vss {vref}
VNCMP vref vrefsource dc 0 {{ comparator_source }}
VRST vrst vss {vrst}
VRSTG rst vss 0
IPH pd vss {iph}
* each noise current is a held voltage through a noiseless transconductance
VNPH nph vss dc 0 {{ photocurrent_source }}
GNPH pd vss nph vss {{ shot_siemens }}
VNDK ndk vss dc 0 {{ dark_source }}
GNDK pd vss ndk vss {{ shot_siemens }}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend

* drives nothing: its steps, from the start of the window on, time OUT's edge, which is
* faster than the common step
VTICK tick vss dc 0 {{ tick_source }}
RTICK tick vss 1k
.ic v(pd)={{ start_v }}
.option gmin=1e-15

.control
setseed {{ seed }}
stop when v(out) > {{ half }}
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran tout when v(out)=$&half rise=1
let tout_us = tout*1e6
echo "tout_us = $&tout_us"
.endc
.end
