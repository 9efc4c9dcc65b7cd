[[corner]]
name = "tt"
process = "tt"
vdd = inf
temp = 27
