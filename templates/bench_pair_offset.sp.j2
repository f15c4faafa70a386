* {{ cell }}: systematic input offset with equal inputs and equal loads
.lib {{ models }} {{ corner }}
.include {{ netlist }}
.temp {{ temp }}
.options reltol=1e-7 vntol=1e-10 abstol=1e-16 gmin=1e-15

.param vsup={{ vdd }} vcm={{ common_mode }} itail={{ tail_current }} rload={{ load }}
vsup sup 0 {vsup}
itail sup tail {itail}
vcm cm 0 {vcm}
vid inp cm 0
ein inn cm inp cm -1
rloadp dp 0 {rload}
rloadn dn 0 {rload}
xdut inp inn dp dn tail tail {{ cell }}

.control
set num_threads=1
dc vid -1e-4 1e-4 1e-4
let vout = v(dp) - v(dn)
let vout_zero = vout[1]
let gain = (vout[2] - vout[0]) / 4e-4
let vos = -vout_zero / gain
print vout_zero gain vos
.endc
.end
