switch_w = 0.42
[unit
w = 4
