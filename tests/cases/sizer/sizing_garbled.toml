# Sizing file cut off while it was written
coefficient = 0.047
samples = 4000
seed = 1
rejected = []

[design]
config = "adc10"
unit_ohm = 190000.0
design_range_lsb = [23.9, 7.1, 4.9]

[design.unit]
width_um = 1.41
length_um = 128.
