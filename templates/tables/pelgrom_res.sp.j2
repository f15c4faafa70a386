* {{ cell }}: resistance of {{ samples }} resistors at each size, {{ corner }}
.options seed={{ seed }}
{{ header }}

{% for size in sizes %}
{% set s = loop.index0 %}
* L = {{ size.l }} um
{% for k in range(samples) %}
i{{ s }}_{{ k }} 0 n{{ s }}_{{ k }} {{ current }}
x{{ s }}_{{ k }} n{{ s }}_{{ k }} 0 0 {{ cell }} l={{ size.l }}
{% endfor %}

{% endfor %}
.control
set num_threads=1
set numdgt=10
op
{% for size in sizes %}
{% set s = loop.index0 %}
{% for k in range(samples) %}
let r{{ s }}_{{ k }} = v(n{{ s }}_{{ k }}) / {{ current }}
print r{{ s }}_{{ k }}
{% endfor %}
{% endfor %}
.endc
.end
