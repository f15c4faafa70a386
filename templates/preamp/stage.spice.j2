{#- one gain stage: PMOS pair, poly loads to vss, MiM loads, reset switch,
    and for a stored correction an auxiliary pair whose gates are gap and gan -#}
{% set s = stage %}
* {{ cell }}_stage{{ k }}
.subckt {{ cell }}_stage{{ k }} inp inn outp outn {% if s.aux %}gap gan {% endif %}pbias pcas rst vdd vss
{% if s.tail_cascode %}
XMT tc pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={{ unit.l }} W={{ unit.w }} mult={{ s.tail_units }} m={{ s.tail_units }}
XMTC cs pcas tc vdd sky130_fd_pr__pfet_g5v0d10v5 L={{ unit.l / 2 }} W={{ unit.w }} mult={{ s.tail_units }} m={{ s.tail_units }}
{% else %}
XMT cs pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={{ unit.l }} W={{ unit.w }} mult={{ s.tail_units }} m={{ s.tail_units }}
{% endif %}


* input pair, body on the common source
{% if s.finger is defined %}
{% set count = (s.w / s.finger) | round | int %}
XMA outn inp cs {{ s.body }} sky130_fd_pr__pfet_g5v0d10v5 L={{ s.l }} W={{ "%g" % s.finger }} mult={{ count }} m={{ count }}
XMB outp inn cs {{ s.body }} sky130_fd_pr__pfet_g5v0d10v5 L={{ s.l }} W={{ "%g" % s.finger }} mult={{ count }} m={{ count }}
{% else %}
XMA outn inp cs {{ s.body }} sky130_fd_pr__pfet_g5v0d10v5 L={{ s.l }} W={{ "%g" % (s.w / s.units) }} mult={{ s.units }} m={{ s.units }}
XMB outp inn cs {{ s.body }} sky130_fd_pr__pfet_g5v0d10v5 L={{ s.l }} W={{ "%g" % (s.w / s.units) }} mult={{ s.units }} m={{ s.units }}
{% endif %}

* loads
XRLP outp vss vss sky130_fd_pr__res_xhigh_po_5p73 L={{ "%.3f" % (s.load_l * load_scale) }}
XRLN outn vss vss sky130_fd_pr__res_xhigh_po_5p73 L={{ "%.3f" % (s.load_l * load_scale) }}
XCLP outp vss sky130_fd_pr__cap_mim_m3_1 W={{ "%.2f" % s.cl_side }} L={{ "%.2f" % s.cl_side }}
XCLN outn vss sky130_fd_pr__cap_mim_m3_1 W={{ "%.2f" % s.cl_side }} L={{ "%.2f" % s.cl_side }}

* reset
XSR outp rst outn vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={{ s.reset_w }}
{% if s.aux %}

* auxiliary pair: gap above gan pulls outp down
XAT as pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={{ unit.l }} W={{ "%g" % (unit.w * s.aux_units) }}
{% if s.finger is defined %}
{% set aux_count = (s.aux_w / s.finger) | round | int %}
XAA outp gap as as sky130_fd_pr__pfet_g5v0d10v5 L={{ s.l }} W={{ "%g" % s.finger }} mult={{ aux_count }} m={{ aux_count }}
XAB outn gan as as sky130_fd_pr__pfet_g5v0d10v5 L={{ s.l }} W={{ "%g" % s.finger }} mult={{ aux_count }} m={{ aux_count }}
{% else %}
XAA outp gap as as sky130_fd_pr__pfet_g5v0d10v5 L={{ s.l }} W={{ s.aux_w }}
XAB outn gan as as sky130_fd_pr__pfet_g5v0d10v5 L={{ s.l }} W={{ s.aux_w }}
{% endif %}
{% endif %}
.ends {{ cell }}_stage{{ k }}
