* {{ cell }}: on-resistance of each closed switch, {{ state }} phase, {{ corner }}
{{ header }}
.include {{ netlist }}

vdd vdd 0 {{ vdd }}
ib vdd ibias 10u
vaz az 0 {{ az }}
vazb azb 0 {{ azb }}
vrst rst 0 0
vinit init 0 {{ init | default(0) }}
vip inp 0 0
vin inn 0 0

* ideal sources stand in for the charge held in this phase
{% for node, value in held %}
vh{{ node }} {{ node }} 0 dc {{ "%.9g" % value }}
{% endfor %}
xdut inp inn outp outn ibias az azb rst init vdd 0 {{ ports }} {{ cell }}

.control
set num_threads=1
op
{% for name, device in devices %}
let r_{{ name }} = 1 / @m.xdut.{{ device }}.msky130_fd_pr__nfet_g5v0d10v5[gds]
print r_{{ name }}
{% endfor %}
.endc
.end
