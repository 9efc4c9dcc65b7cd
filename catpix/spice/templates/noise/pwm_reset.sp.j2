reset of the pixel front end from a discharged photodiode, with transient noise from every source
* rendered by catpix/trnoise.py from catpix/spice/templates/noise/pwm_reset.sp.j2 and {{ source }}
.param vrst={{ vrst }} vref={{ vref }} iph={{ photocurrent }}
.param treset={{ treset }} tfall={{ tfall }}
.csparam half={vdd/2}
.csparam reset_level={vrst}
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
VSS vss 0 0
Ibias vbp vss {{ bias_current }}
{{ bias_diode("vbias") }}
VREF vrefsource vss {vref}
VNCMP vref vrefsource dc 0 {{ comparator_source }}
VRST vrstsource vss {vrst}
VNRST vrst vrstsource dc 0 {{ reset_source }}
VRSTG rst vss pwl(0 {vdd} {treset} {vdd} {treset+tfall} 0)
IPH pd vss {iph}
* each noise current is a held voltage through a noiseless transconductance
VNPH nph vss dc 0 {{ photocurrent_source }}
GNPH pd vss nph vss {{ shot_siemens }}
VNDK ndk vss dc 0 {{ dark_source }}
GNDK pd vss ndk vss {{ shot_siemens }}
Xdut vdd vss vrst rst vref vbp pd out pixel_frontend
.ic v(pd)=0
.option gmin=1e-15

* The run ends once the switch is open, and the integration goes on from PD's sampled
* level in a second run. The switch's source and its fine steps end with this one.
.control
setseed {{ seed }}
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran trst when v(rst)=$&half fall=1
meas tran sampled find v(pd) at={{ stop }}
let trst_us = trst*1e6
let sampled_uv = (sampled - reset_level)*1e6
echo "trst_us = $&trst_us"
echo "sampled_uv = $&sampled_uv"
.endc
.end
