* {{ cell }}: bit cycles with the per-cycle reset after the window, {{ corner }}
{% import "study/plant.j2" as planted %}
{{ header }}
.include {{ netlist }}

vdd vdd 0 {{ vdd }}
ib vdd ibias 10u

* phase drives: ideal sources stand in for the phase logic of the comparator
vaz az 0 pwl({{ az }})
vazb azb 0 pwl({{ azb }})
vrst rst 0 pwl({{ reset }})
vinit init 0 {{ init | default(0) }}

* inputs: common mode, then half the differential input on each side
vcm cm 0 pwl({{ common_mode }})
vip inp cm pwl({{ half_input }})
vin cm inn pwl({{ half_input }})
{{ planted.source(plant) -}}
xdut {{ plant.gate }} inn outp outn ibias az azb rst init vdd 0 {{ cell }}
.ic {% for node, level in initial %}v(xdut.{{ node }})={{ "%.6g" % level }} {% endfor %}


.options method=gear maxord=2 reltol=1e-5 abstol=1e-14 vntol=1e-9
.tran 0.1n {{ stop }}n 0 {{ step }}n

.control
set num_threads=1
{{ planted.alters(plant) -}}
run
let od = v({{ observe[0] }}) - v({{ observe[1] }})
meas tran m_static find od at={{ static }}n
{% for time in strobes %}
meas tran m_strobe{{ loop.index }} find od at={{ time }}n
{% endfor %}
meas tran m_idd avg i(vdd) from={{ cycles_from }}n to={{ stop }}n
let out_static = m_static
{% for time in strobes %}
let strobe{{ loop.index }} = m_strobe{{ loop.index }}
{% endfor %}
let idd = -m_idd
print out_static idd
print {% for time in strobes %}strobe{{ loop.index }} {% endfor %}

.endc
.end
