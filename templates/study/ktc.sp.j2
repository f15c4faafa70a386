* one storage capacitor charged through a switch resistance: noise against kT/C, {{ corner }}
{{ header }}

vs a 0 dc {{ level }} ac 1
rs a b {{ "%.6g" % resistance }}
xcst b 0 sky130_fd_pr__cap_mim_m3_1 W={{ "%.2f" % side }} L={{ "%.2f" % side }}

.control
set num_threads=1
ac lin 1 1e3 1e3
let capacitance = imag(i(vs)) / (2 * pi * 1e3) * -1
print capacitance
noise v(b) vs dec 50 1 1e12
let held_noise = onoise_total
print held_noise
.endc
.end
