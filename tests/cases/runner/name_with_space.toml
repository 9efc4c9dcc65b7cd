[[corner]]
name = "tt hot"
process = "tt"
vdd = 1.8
temp = 27
