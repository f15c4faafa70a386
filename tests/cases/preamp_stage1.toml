# Stage 1 of the long_channel candidate alone, for the offset read-back test.
# Widths and lengths in um, resistors in ohm, capacitors in F.
# A tail unit is one copy of the pbias diode (W = 4, L = 2), 10 uA.

switch_w = 0.42

[unit]
w = 4
l = 2

[bias]
wn = 4
ln = 4
wc = 2
lc = 4
wv = 8
lv = 4

[candidate.long_channel]
scheme = "local"
about = "stage 1 alone"

[[candidate.long_channel.stage]]
w = 1200
units = 4
l = 2
tail_units = 20
tail_cascode = true
load_ohm = 5000
cl_f = 2e-13
reset_w = 2
aux = true
aux_w = 160
aux_units = 2
cst_f = 2e-12
loop = {w = 16, l = 4, wn = 4, ln = 8, tail_share = 1, zero_share = 0.25, zero_w = 4, c4_f = 0.5e-12}
