# matching fit cut off while it was written
coefficient = 0.0463
std_error = 0.00046
chi_square = 3.1
seed = 1
samples_per_geometry = 1000

[[geometry]]
width_um = 1.41
length_um = 10.0
samples = 1000
mean_ohm = 14819.
