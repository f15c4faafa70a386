* {{ device }} at one bias, {{ process }}, {{ temp }} C
{{ header }}

vg g 0 dc {{ sign }}{{ vgs }}
vd d 0 dc {{ sign }}{{ vds }}
vb b 0 dc {{ body_sign }}{{ vsb }}
x1 d g 0 b {{ device }} w={{ width }} l={{ length }}

.control
set num_threads=1
op
{% for parameter in parameters %}
let {{ parameter }} = @m.x1.m{{ device }}[{{ parameter }}]
{% endfor %}
print{% for parameter in parameters %} {{ parameter }}{% endfor %}

.endc
.end
