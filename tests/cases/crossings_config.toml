include = "signoff/cahrel.toml"

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.62
temp = 100

[[corner]]
name = "slow_wire"
process = "ss"
vdd = 1.62
temp = 0
params = {wire = 1.15}
