include = "tests/cases/crossings_rows.toml"

[[corner]]
name = "ss_m40_2v0"
process = "ss"
vdd = 2.0
temp = -40
res = "high"
cap = "high"
