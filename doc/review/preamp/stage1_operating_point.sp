Stage-1 pair operating point, balanced and full-scale
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.param supply=4.5

* corners run: tt 27 5.0, ss 125 4.5, ff -40 5.5, ss -40 4.5, ff 125 5.5, tt 85 5.0

Vdd vdd 0 {supply}
Vinp inp 0 0
Vinn inn 0 0
Itail vdd cs 200u
XM1 outp inp cs cs sky130_fd_pr__pfet_g5v0d10v5 W=800 L=2 nf=40
XM2 outn inn cs cs sky130_fd_pr__pfet_g5v0d10v5 W=800 L=2 nf=40
XR1 outp 0 0 sky130_fd_pr__res_xhigh_po_5p73 L=14.09
XR2 outn 0 0 sky130_fd_pr__res_xhigh_po_5p73 L=14.09

.control
set num_threads=1

* balanced at 0 V, at VREF/2, then inp at VREF with inn at VREF/2
foreach state 1 2 3
  if $state = 1
    alter Vinp dc = 0
    alter Vinn dc = 0
  end
  if $state = 2
    alter Vinp dc = 2.25
    alter Vinn dc = 2.25
  end
  if $state = 3
    alter Vinp dc = 4.5
    alter Vinn dc = 2.25
  end
  op
  let id = abs(@m.xm2.msky130_fd_pr__pfet_g5v0d10v5[id])
  let gm_id = @m.xm2.msky130_fd_pr__pfet_g5v0d10v5[gm]/id
  let vdsat = @m.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let cgg = @m.xm2.msky130_fd_pr__pfet_g5v0d10v5[cgg]
  let vsg = v(cs)-v(inn)
  let vsd = v(cs)-v(outn)
  echo "state $state"
  print id gm_id vsg vsd vdsat cgg v(cs)
end
.endc
.end
