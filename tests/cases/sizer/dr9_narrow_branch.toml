# DR9 case: MSB trim bank with its top branch redrawn at 0.35 um, same string resistance, one copy

element = 0
branch = 7
width_um = 0.35
copies = 1

# Carry into this code, judged at the sizer's carry sigmas against the step limit
carry_code = 128
carry_sigmas = 4.0
step_limit_lsb = 0.5

# Case of the carry figures
corner = "tt"
temp_c = 27.0
vdd = 1.8

# Weight Monte Carlo at this corner's own case
yield_corner = "tt"

# Agreement of carry_sigmas with a finite-difference sigma of the same model
sigma_tolerance = 0.10
