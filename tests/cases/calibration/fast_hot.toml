# The fast corner at 125 C and 1.98 V, where the off transistors leak most
about = "fast corner at 125 C, 1.98 V"
corner = "fast"
temp = 125
vdd = 1.98
