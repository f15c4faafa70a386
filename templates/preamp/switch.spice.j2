{# an NMOS switch, or in a noise deck the resistor of its simulated on-resistance #}
{% macro switch(name, key, a, gate, b) %}{% if key in resistors %}R{{ name }} {{ a }} {{ b }} {{ "%.6g" % resistors[key] }}{% else %}X{{ name }} {{ a }} {{ gate }} {{ b }} vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={{ switch_w }}{% endif %}{% endmacro %}
