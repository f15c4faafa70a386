# First sizes of the latch and the stage-1 input pair, chosen by hand.
# They are provisional: the sizer replaces them once it exists.
# Widths and lengths in um. w is the width of one finger, nf the fingers of one device.
# Note that the kit has no good pfet_g5v0d10v5 model bin for W = 4, nf = 2 at L = 0.5
# (ngspice stops on a negative pclm), so such a size is avoided.

[latch]
cell = "comparator16_latch"
length = 0.5
tail = {w = 4.0, nf = 2}
input = {w = 4.0, nf = 2}
cross_p = {w = 4.0, nf = 1}
cross_n = {w = 2.0, nf = 1}
reset = {w = 1.0, nf = 1}
inverter_p = {w = 2.0, nf = 1}
inverter_n = {w = 1.0, nf = 1}
buffer_p = {w = 2.0, nf = 1}
buffer_n = {w = 1.0, nf = 1}
nand_p = {w = 2.0, nf = 1}
nand_n = {w = 1.0, nf = 1}

[input_pair]
cell = "comparator16_input_pair"
length = 1.0
unit = {w = 5.0, nf = 1}
