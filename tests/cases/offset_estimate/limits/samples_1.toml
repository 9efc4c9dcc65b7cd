kind = "analog"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 3
unit = "mV"
samples = 1
statistic = "sigma"
