* {{ cell }}: saturation margins in the amplify phase at {{ common_mode }} V input, {{ corner }}
{{ header }}
.include {{ netlist }}

vdd vdd 0 {{ vdd }}
ib vdd ibias 10u
vaz az 0 0
vazb azb 0 {{ vdd }}
vrst rst 0 0
vinit init 0 {{ init | default(0) }}
vip inp 0 {{ common_mode }}
vin inn 0 {{ common_mode }}

* ideal sources stand in for the charge held on each Cst
{% for node, value in held %}
vh{{ node }} {{ node }} 0 dc {{ "%.9g" % value }}
{% endfor %}
xdut inp inn outp outn ibias az azb rst init vdd 0 {{ ports }} {{ cell }}

.control
set num_threads=1
op
{% for name, device in devices %}
let margin_{{ name }} = abs(@m.xdut.{{ device }}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{{ device }}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
print margin_{{ name }}
{% endfor %}
.endc
.end
