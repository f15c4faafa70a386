{# the bench's side of one planted mismatch, from arnos.study.plant_in_bench #}
{% macro source(plant) %}
{% if plant.series %}

* planted offset: inp drives the stage-1 gate alone, so this source is in series with that gate
vplant {{ plant.gate }} inp {{ plant.series }}
{% endif %}
{% endmacro %}

{% macro alters(plant) %}
{% set readings = ["id", "vgs", "vds", "vbs", "gm", "gds", "gmbs"] %}
{% set slopes = [("gm", "vgs"), ("gds", "vds"), ("gmbs", "vbs")] %}
{% for device, parameter, operation, amount in plant.alters %}
{% set i = loop.index %}
{% if operation == "=" %}
alter @{{ device }}[{{ parameter }}] = {{ amount }}
{% elif operation == "gate" %}
* {{ amount }} V in series with the gate: the threshold shift that moves the drain current
* at fixed terminals as much, found at the starting point with the shift at either sign.
* A bare shift moves it 2 to 3 % more, because the kit's mobility also reads the threshold.
let kit{{ i }} = @{{ device }}[{{ parameter }}]
alter @{{ device }}[{{ parameter }}] = kit{{ i }} + ({{ amount }})
tran 0.1n 0.1n
set calibration{{ i }} = $curplot
{% for name in readings %}
let {{ name }}_up{{ i }} = @{{ device }}[{{ name }}]
{% endfor %}
alter @{{ device }}[{{ parameter }}] = kit{{ i }} - ({{ amount }})
tran 0.1n 0.1n
setplot $calibration{{ i }}
{% for name in readings %}
let {{ name }}_down{{ i }} = @{{ device }}[{{ name }}]
{% endfor %}
let fixed{{ i }} = id_up{{ i }} - id_down{{ i }}
{% for slope, voltage in slopes %}
let fixed{{ i }} = fixed{{ i }} - ({{ slope }}_up{{ i }} + {{ slope }}_down{{ i }}) / 2 * ({{ voltage }}_up{{ i }} - {{ voltage }}_down{{ i }})
{% endfor %}
let gate_ratio{{ i }} = abs(fixed{{ i }} / ((gm_up{{ i }} + gm_down{{ i }}) * ({{ amount }})))
print gate_ratio{{ i }}
alter @{{ device }}[{{ parameter }}] = kit{{ i }} - ({{ amount }}) / gate_ratio{{ i }}
{% else %}
let kit{{ i }} = @{{ device }}[{{ parameter }}]
alter @{{ device }}[{{ parameter }}] = kit{{ i }} {{ operation }} ({{ amount }})
{% endif %}
{% endfor %}
{% endmacro %}
