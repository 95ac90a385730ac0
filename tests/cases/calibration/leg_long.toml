# The two units of ladder leg 3 drawn 1% long
about = "ladder leg 3 drawn 1% long"
corner = "tt"

[[scale]]
from = "leg3"
stop = ["xarray_n3"]
strips = 2
length = 1.01
