[[corner]]
name = "tt"
process = "tt"
vdd = 0.001
temp = 27
