# Corners of the run-count cases
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.8}

[[corner]]
name = "ss"
process = "ss"
vdd = 3.3
temp = 27
res = "high"
cap = "high"
params = {vddl = 1.8}

[[corner]]
name = "ff"
process = "ff"
vdd = 3.3
temp = 27
res = "low"
cap = "low"
params = {vddl = 1.8}
