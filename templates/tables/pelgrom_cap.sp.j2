* {{ cell }}: capacitance of {{ samples }} capacitors at each size, {{ corner }}
.options seed={{ seed }}
{{ header }}

{% for size in sizes %}
{% set s = loop.index0 %}
* W/L = {{ size.w }}/{{ size.l }} um
{% for k in range(samples) %}
v{{ s }}_{{ k }} n{{ s }}_{{ k }} 0 dc 0 ac 1
x{{ s }}_{{ k }} n{{ s }}_{{ k }} 0 {{ cell }} w={{ size.w }} l={{ size.l }}
{% endfor %}

{% endfor %}
.control
set num_threads=1
set numdgt=10
ac lin 1 {{ frequency }} {{ frequency }}
{% for size in sizes %}
{% set s = loop.index0 %}
{% for k in range(samples) %}
let c{{ s }}_{{ k }} = abs(imag(v{{ s }}_{{ k }}#branch)) / (2 * pi * {{ frequency }})
print c{{ s }}_{{ k }}
{% endfor %}
{% endfor %}
.endc
.end
