* {{ cell }}: threshold and current factor of {{ samples }} devices at each size, {{ corner }}
.options seed={{ seed }}
{{ header }}

{% for size in sizes %}
{% set s = loop.index0 %}
* W/L = {{ size.w }}/{{ size.l }} um
{% for k in range(samples) %}
vd{{ s }}_{{ k }} d{{ s }}_{{ k }} 0 {{ sign * drain }}
vg{{ s }}_{{ k }} g{{ s }}_{{ k }} 0 {{ sign * gate }}
x{{ s }}_{{ k }} d{{ s }}_{{ k }} g{{ s }}_{{ k }} 0 0 {{ cell }} w={{ size.w }} l={{ size.l }}
{% endfor %}

{% endfor %}
.control
set num_threads=1
set numdgt=10
op

* Every gate is moved to the same overdrive above the device's own threshold, so the
* current then reads the current factor alone. We take BSIM's vth because a two-point
* extrapolation of the linear-region current read 1.27 times its spread, as the kit's
* mobility degradation moves with Vth.
{% for size in sizes %}
{% set s = loop.index0 %}
{% for k in range(samples) %}
let vth{{ s }}_{{ k }} = abs(@m.x{{ s }}_{{ k }}.m{{ cell }}[vth])
print vth{{ s }}_{{ k }}
alter vg{{ s }}_{{ k }} dc = {{ sign }} * (vth{{ s }}_{{ k }} + {{ overdrive }})
{% endfor %}
{% endfor %}

op
{% for size in sizes %}
{% set s = loop.index0 %}
{% for k in range(samples) %}
let id{{ s }}_{{ k }} = abs(vd{{ s }}_{{ k }}#branch)
let gate{{ s }}_{{ k }} = abs(v(g{{ s }}_{{ k }}))
print id{{ s }}_{{ k }} gate{{ s }}_{{ k }}
{% endfor %}
{% endfor %}
.endc
.end
