* {{ cell }}_bias: tail, cascode and loop-amplifier bias from the 10 uA ibias
.subckt {{ cell }}_bias ibias pbias pcas vb init vdd vss
XNB ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L={{ bias.ln }} W={{ bias.wn }}
XNM1 pbias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L={{ bias.ln }} W={{ bias.wn }}
XPB pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={{ unit.l }} W={{ unit.w }}

* cascode gate: a narrow diode one overdrive above the tails
XNM2 pcas ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L={{ bias.ln }} W={{ bias.wn }}
XPC pcas pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={{ bias.lc }} W={{ bias.wc }}

* loop reference, at the density of the loop-amplifier mirrors
XPV vbc pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={{ unit.l }} W={{ unit.w }}
XPVC vb pcas vbc vdd sky130_fd_pr__pfet_g5v0d10v5 L={{ unit.l / 2 }} W={{ unit.w }}
XNV vb vb vss vss sky130_fd_pr__nfet_g5v0d10v5 L={{ bias.lv }} W={{ bias.wv }}

* start-up: ten times the current into ten times the diode, so vb can precharge
* every storage node without moving
XPI vbi pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={{ unit.l }} W={{ unit.w }} mult=9 m=9
XSI vb init vbi vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XNI vni vni vss vss sky130_fd_pr__nfet_g5v0d10v5 L={{ bias.lv }} W={{ bias.wv }} mult=9 m=9
XSN vb init vni vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
.ends {{ cell }}_bias
