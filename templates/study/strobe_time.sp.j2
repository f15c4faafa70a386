* {{ cell }}: stage outputs against time after the last reset, {{ corner }}
{{ header }}
.include {{ netlist }}

vdd vdd 0 {{ vdd }}
ib vdd ibias 10u

* phase drives: ideal sources stand in for the phase logic of the comparator
vaz az 0 pwl({{ az }})
vazb azb 0 pwl({{ azb }})
vrst rst 0 pwl({{ reset }})
vinit init 0 0

* inputs: common mode, then half the differential input on each side
vcm cm 0 pwl({{ common_mode }})
vip inp cm pwl({{ half_input }})
vin cm inn pwl({{ half_input }})
xdut inp inn outp outn ibias az azb rst init vdd 0 {{ cell }}
.ic {% for node, level in initial %}v(xdut.{{ node }})={{ "%.6g" % level }} {% endfor %}


.options method=gear maxord=2 reltol=1e-5 abstol=1e-14 vntol=1e-9
.tran 0.1n {{ stop }}n 0 {{ step }}n

.control
set num_threads=1
run
{% for stage in stages %}
let od{{ stage }} = v(xdut.o{{ stage }}p) - v(xdut.o{{ stage }}n)
{% endfor %}
{% for time in times %}
{% set i = loop.index %}
{% for stage in stages %}
meas tran m{{ stage }}_{{ i }} find od{{ stage }} at={{ time }}n
let out{{ stage }}_{{ i }} = m{{ stage }}_{{ i }}
print out{{ stage }}_{{ i }}
{% endfor %}
{% endfor %}
.endc
.end
