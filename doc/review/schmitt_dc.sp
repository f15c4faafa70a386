* 6T Schmitt falling threshold vs corner and supply
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.subckt schmitt in out vdd vss
XN1 out in n1 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XN2 n1 in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XN3 vdd out n1 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XP4 p1 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1
XP5 out in p1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XP6 vss out p1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=WFB nf=1
.ends
Vdd vdd 0 5
Vin in 0 5
X1 in out vdd 0 schmitt
.control
set num_threads=1
foreach t TEMPS
set temp=$t
foreach v 4.5 5.0 5.5
alter Vdd dc=$v
dc Vin $v 0 -2m
meas dc vtm when v(out)=$v/2 rise=1
let t = vtm/$v
set frac = $&t
echo "RESULT CORNER temp=$t vdd=$v vt_minus=$&vtm frac=$frac"
end
end
.endc
.end
