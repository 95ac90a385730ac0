# DR1 case: ladder step 31 to 32 with leg switches of about 0.8% of a leg, against equations::Ladder

# Case of the shrunk switch and the uniform on-resistance
corner = "tt"
temp_c = 27.0
vdd = 1.8
body_tc = true

# Lower code of the step
below = 31

# Leg switch on-resistance over one leg, and the unit fingers chosen for it
# from the device table (a side never has fewer than one finger)
fraction = 0.008
shrunk = { nmos = 1, pmos = 1 }

# Step error of equations::Ladder at a uniform 0.8% (tests/equations.rs), and
# the relative agreement asked of the sizer's ladder model
uniform_step_lsb = 0.157
tolerance = 0.10

# Largest step error of the sized leg switch at every case
sized_step_limit_lsb = 0.05
