# Every strip of the MSB drawn 6% long, which moves its weight about 30 LSB,
# past the trim range up of about 28 LSB at tt
about = "MSB drawn 6% long, past the trim range"
corner = "tt"
saturates = true

[[scale]]
from = "xtrim_m_msb"
strips = 86
length = 1.06
