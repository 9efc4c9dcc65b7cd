[[corner]]
name = "tt"
process = "tt"
vdd = ÿþ
temp = 27
