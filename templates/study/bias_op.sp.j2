* {{ cell }}: loop reference voltage, {{ corner }}
{{ header }}
.include {{ netlist }}

vdd vdd 0 {{ vdd }}
ib vdd ibias 10u
xbias ibias pbias pcas vb 0 vdd 0 {{ cell }}_bias

.control
set num_threads=1
op
let reference = v(vb)
print reference
.endc
.end
