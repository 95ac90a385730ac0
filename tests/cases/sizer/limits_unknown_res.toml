# Limits file whose slow corner names an unknown resistor corner

kind = "analog"

[[corner]]
name = "tt"
process = "tt"
res = "typ"
temp = 27
vdd = 1.8

[[corner]]
name = "slow"
process = "ss"
res = "hi"
temp = 125
vdd = 1.62

[[corner]]
name = "fast"
process = "ff"
res = "low"
temp = -40
vdd = 1.98

[[spec]]
name = "dnl"
max = 0.5
at = {temp = [-40, 27, 125], vdd = [1.62, 1.8, 1.98]}

[[spec]]
name = "inl"
max = 1.0

[[spec]]
name = "trim_down"
min = 16

[[spec]]
name = "trim_up"
min = 16

[[spec]]
name = "trim_step"
max = 0.5

[[spec]]
name = "iref"
max = 250

[[spec]]
name = "mc_yield"
min = 0.95
samples = 40

[[spec]]
name = "area"
max = 20000
