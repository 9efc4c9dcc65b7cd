kind = "analog"

[[spec]]
name = "offset_mean"
figure = "offset.vos_mv"
max = 3
unit = "mV"
samples = 40
statistic = "sigma"
