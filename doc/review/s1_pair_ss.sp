* stage-1 pair, bulk on source, 150 uA, drain at 0.7 V
.param wp=40 lp=1 nfp=1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
X1 d g s s sky130_fd_pr__pfet_g5v0d10v5 L={lp} W={wp} nf={nfp}
Is vdd s 150u
Vdd vdd 0 4.5
Vg g 0 0
Vd d 0 0.7
.control
set num_threads=1
foreach t -40 125
  set temp=$t
  foreach vg 0 2.25
    alter Vg dc=$vg
    op
    let vsg = v(s)-v(g)
    let gm = @m.x1.msky130_fd_pr__pfet_g5v0d10v5[gm]
    let gds = @m.x1.msky130_fd_pr__pfet_g5v0d10v5[gds]
    let vth = @m.x1.msky130_fd_pr__pfet_g5v0d10v5[vth]
    echo "RESULT corner=ss temp=$t vg=$vg vsg=$&vsg headroom=$&v(s) gm=$&gm gds=$&gds vth=$&vth"
  end
end
.endc
.end
