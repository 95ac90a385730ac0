# The redundant element's four units drawn 0.5% short
about = "redundant element drawn 0.5% short"
corner = "tt"

[[scale]]
from = "el6"
strips = 4
length = 0.995
