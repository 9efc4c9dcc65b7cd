[[corner]]
name = 7
process = "tt"
vdd = 1.8
temp = 27
