[[corner]]
name = "tt"
process = "tt"
temp = 27
vdd = 3.3
temp = -40
