* {{ cell }}: stored correction at 0 V and at VREF/2 input, {{ corner }}
{% import "study/plant.j2" as planted %}
{{ header }}
.include {{ netlist }}

vdd vdd 0 {{ vdd }}
ib vdd ibias 10u

* phase drives: ideal sources stand in for the phase logic of the comparator
vaz az 0 pwl({{ az }})
vazb azb 0 pwl({{ azb }})
vrst rst 0 0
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
meas tran m_zero_low find od at={{ t.zero_low }}n
meas tran m_step_low find od at={{ t.step_low }}n
meas tran m_step_high find od at={{ t.step_high }}n
meas tran m_zero_high find od at={{ t.zero_high }}n
meas tran m_cm_low find v({{ observe[0] }}) at={{ t.zero_low }}n
meas tran m_cm_high find v({{ observe[0] }}) at={{ t.zero_high }}n
let gain_low = (m_step_low - m_zero_low) / {{ step_input }}
let gain_high = (m_step_high - m_zero_high) / {{ step_input }}
let vos_low = -m_zero_low / gain_low
let vos_high = -m_zero_high / gain_high
let lost = vos_high - vos_low
let out_cm_low = m_cm_low
let out_cm_high = m_cm_high
print gain_low gain_high vos_low vos_high lost out_cm_low out_cm_high
{% for node, time in held %}
meas tran m_held{{ loop.index }} find v(xdut.{{ node }}) at={{ time }}n
{% endfor %}
{% for node, time in held %}
let held{{ loop.index }} = m_held{{ loop.index }}
print held{{ loop.index }}
{% endfor %}
.endc
.end
