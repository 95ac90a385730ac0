# The typical corner at 125 C and 1.8 V, where the transistors leak most in the
# grid of the specification without a fast process
about = "typical corner at 125 C"
corner = "tt"
temp = 125
