[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 3.3
temp = 125
