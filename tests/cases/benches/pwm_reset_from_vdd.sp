* pwm bench with a full reset that starts with PD at VDD
.param pdstart={vdd}
