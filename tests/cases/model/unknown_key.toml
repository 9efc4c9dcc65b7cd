[point]
c_pd_ff = 29.8
vrst = 1.2
vref = 0.9
temperature_k = 300.0
dark_current_na_cm2 = 1.0
photodiode_area_um2 = 36.0
junction_depth_um = 0.3
