include = "limits.toml"

[[corner]]
name = "ss_cold_5v5"
process = "ss"
vdd = 5.5
temp = -40
res = "high"
cap = "high"
params = {dvdd = 1.62}
