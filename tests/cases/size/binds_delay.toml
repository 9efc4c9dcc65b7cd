# the delay binds: a delay budget that 60 nA misses, and the narrowest pair meets its own

start = "params/size/reference.toml"

[targets]
offset_sigma_mv = 2.4
pair_sigma_mv = 2.0
delay_us = 0.9
supply_ua = 1.0
cpd_ff = 30.0
area_um2 = 400.0
headroom_mv = 50.0

[corners]
supply = "tt"
headroom = "sf_cold"

[choices]
pair_finger_w_um = [1.5, 1.75]
load_w_um = [2.0, 2.5]
bias_current_na = [60, 70, 80]

