{% from "preamp/switch.spice.j2" import switch with context %}
{#- local offset loop of one stage: storage capacitors on the auxiliary gates and
    a loop amplifier that is zeroed in the current domain while az is low -#}
{% set o = stage.loop %}
* {{ cell }}_loop{{ k }}
.subckt {{ cell }}_loop{{ k }} outp outn gap gan g4 g4n pbias pcas vb az azb init vdd vss

* storage
XCSP gap vss sky130_fd_pr__cap_mim_m3_1 W={{ "%.2f" % stage.cst_side }} L={{ "%.2f" % stage.cst_side }}
XCSN gan vss sky130_fd_pr__cap_mim_m3_1 W={{ "%.2f" % stage.cst_side }} L={{ "%.2f" % stage.cst_side }}
{{ switch("S1", "L%d.S1" % k, "gap", "az", "oo") }}
{{ switch("S2", "L%d.S2" % k, "gan", "az", "vb") }}

* start-up: every storage node to vb while init is high
{{ switch("S9", "L%d.S9" % k, "gap", "init", "vb") }}
{{ switch("S9N", "L%d.S9N" % k, "gan", "init", "vb") }}
{{ switch("S8", "L%d.S8" % k, "g4", "init", "vb") }}
{{ switch("S8N", "L%d.S8N" % k, "g4n", "init", "vb") }}

* loop amplifier
XOT otc pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={{ unit.l }} W={{ "%g" % (unit.w * o.tail_share) }}
XOTC os pcas otc vdd sky130_fd_pr__pfet_g5v0d10v5 L={{ unit.l / 2 }} W={{ "%g" % (unit.w * o.tail_share) }}
XO1 d1 np os os sky130_fd_pr__pfet_g5v0d10v5 L={{ o.l }} W={{ o.w }}
XO2 oo nm os os sky130_fd_pr__pfet_g5v0d10v5 L={{ o.l }} W={{ o.w }}
XN1 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L={{ o.ln }} W={{ o.wn }}
XN2 oo d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L={{ o.ln }} W={{ o.wn }}
{{ switch("S3", "L%d.S3" % k, "np", "az", "outp") }}
{{ switch("S3N", "L%d.S3N" % k, "nm", "az", "outn") }}
{{ switch("S4", "L%d.S4" % k, "np", "azb", "vcm") }}
{{ switch("S4N", "L%d.S4N" % k, "nm", "azb", "vcm") }}

* zeroing pair: g4 above g4n pulls oo down
XZT zs pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={{ unit.l }} W={{ "%g" % (unit.w * o.zero_share) }}
XZA oo g4 zs zs sky130_fd_pr__pfet_g5v0d10v5 L={{ o.l }} W={{ o.zero_w }}
XZB d1 g4n zs zs sky130_fd_pr__pfet_g5v0d10v5 L={{ o.l }} W={{ o.zero_w }}
XC4P g4 vss sky130_fd_pr__cap_mim_m3_1 W={{ "%.2f" % o.c4_side }} L={{ "%.2f" % o.c4_side }}
XC4N g4n vss sky130_fd_pr__cap_mim_m3_1 W={{ "%.2f" % o.c4_side }} L={{ "%.2f" % o.c4_side }}
{{ switch("S7", "L%d.S7" % k, "g4", "azb", "oo") }}
{{ switch("S7N", "L%d.S7N" % k, "g4n", "azb", "vb") }}

* output common-mode replica for the zeroing phase
XRT rtc pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={{ unit.l }} W={{ unit.w }}
XRTC vcm pcas rtc vdd sky130_fd_pr__pfet_g5v0d10v5 L={{ unit.l / 2 }} W={{ unit.w }}
XRR vcm vss vss sky130_fd_pr__res_xhigh_po_5p73 L={{ "%.3f" % (stage.replica_l * load_scale) }}
.ends {{ cell }}_loop{{ k }}
