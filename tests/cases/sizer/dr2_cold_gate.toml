# DR2 case: MSB trim bank with its gates at mid-rail against gates at the rail, at slow -40 C 1.62 V

element = 0
corner = "slow"
temp_c = -40.0
vdd = 1.62
body_tc = true

# Trim limits of the specification
range_min_lsb = 16.0
step_max_lsb = 0.5

# Gate checked against its own ngspice run, and the agreement asked
branch = 7
gate_tolerance = 0.10
