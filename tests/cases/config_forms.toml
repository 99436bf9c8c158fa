# Forms of TOML that the signoff files may use: comments, arrays over several
# lines, inline tables, booleans, and corners in any order of keys
kind = "analog"   # a comment after a value
flag = true

[[corner]]
temp = -40
name = "cold"
vdd = 3.0
process = "ss"
res = "wcs"
cap = "bcs"
params = {vddio = 3.0, label = "x"}

[[spec]]
name = "gain"
at = {temp = [-40, 125], cload = ["1p", "4p"]}

[[corner]]
name = "hot"
process = "ff"
vdd = 3.6
temp = 1_25
hbt = "bcs"

[library]
cells = [
    "quad_a",   # first
    "ring_b",
    "pair_c",
]
