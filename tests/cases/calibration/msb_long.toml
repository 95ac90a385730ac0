# Every strip of the MSB, its trim bank included, drawn 2% long
about = "MSB drawn 2% long, trim bank included"
corner = "tt"

[[scale]]
from = "xtrim_m_msb"
strips = 86
length = 1.02
