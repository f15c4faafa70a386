Stage-1 common source after the full-scale decision, ideal input drive
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
.param supply=5.5

* corners run: tt 27 5.0, ss 125 4.5, ff -40 5.5, ss -40 4.5, ff 125 5.5, tt 85 5.0

* planted stage-1 offset and input steps
* The default is the decision after the full-scale one: inp falls from VREF to VREF/2 - 1 LSB
* at 40 ns while inn stays at VREF/2. Set stepn = stepp = -supply/2 for a common-mode rise from 0 V.
.param vos=1m lsb=76.3u vb=1.5
.param stepp={supply/2} stepn=0
.param holdp=1 holdn=1

* supply and inputs
Vdd vdd 0 {supply}
Vinp inp 0 pwl(0 {supply/2-lsb+holdp*stepp} 40n {supply/2-lsb+holdp*stepp} 41n {supply/2-lsb})
Vinn inn 0 pwl(0 {supply/2+holdn*stepn} 40n {supply/2+holdn*stepn} 41n {supply/2})

* stage 1
* The tail is ideal and no junction or well capacitance is modelled, so recovery here is a best case.
Itail vdd cs 200u
Vos inp gatep {vos}
XM1 dp gatep cs cs sky130_fd_pr__pfet_g5v0d10v5 W=800 L=2 nf=40
XM2 dn inn cs cs sky130_fd_pr__pfet_g5v0d10v5 W=800 L=2 nf=40
Vidp dp outp 0
Vidn dn outn 0
XR1 outp 0 0 sky130_fd_pr__res_xhigh_po_5p73 L=14.09
XR2 outn 0 0 sky130_fd_pr__res_xhigh_po_5p73 L=14.09
XC1 outp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC2 outn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* auxiliary pair at one tenth of the tail, gates held as on Cst
Iaux vdd acs 20u
XA1 outp gap acs acs sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2
XA2 outn gan acs acs sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2
Vgan gan 0 {vb}
Vcorr gap gan 0

* output reset 40 ns to 45 ns, strobe read at 70 ns
Vrst rst 0 pulse(0 {supply} 40n 0.2n 0.2n 4.8n 1)
XS outp rst outn 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5

.control
set num_threads=1

* store the correction at the final common mode
alterparam holdp = 0
alterparam holdn = 0
alterparam lsb = 0
reset
dc Vcorr -0.3 0.3 0.001
let vd = v(outp)-v(outn)
let vc = v(gap)-v(gan)
meas dc vnull find vc when vd=0
set vn = $&vnull

* reference, final inputs held throughout
alterparam lsb = 76.3u
reset
alter Vcorr dc = $vn
tran 20p 80n
let vdt = v(outp)-v(outn)
let ipr = vidp#branch+vidn#branch
meas tran cs_ref find v(cs) at=70n
meas tran vd_ref find vdt at=70n
meas tran ipair_ref find ipr at=70n
set csref = $&cs_ref
set vdref = $&vd_ref
set ipref = $&ipair_ref

* step
alterparam holdp = 1
alterparam holdn = 1
reset
alter Vcorr dc = $vn
tran 20p 160n
let vdt = v(outp)-v(outn)
let ipair = vidp#branch+vidn#branch
let dcs = abs(v(cs)-$csref)-0.01
meas tran cs_rstend find v(cs) at=45n
meas tran cs_strobe find v(cs) at=70n
meas tran ipair_strobe find ipair at=70n
meas tran vd_strobe find vdt at=70n
meas tran t_settle when dcs=0 cross=LAST

* results, error referred to the stage-1 input
let a1 = $vdref/76.3u
let err_uv = (vd_strobe-$vdref)/a1*1e6
let pair_fraction = ipair_strobe/$ipref
let recovery_ns = (t_settle-40n)*1e9
echo "correction $vn V, reference cs $csref V, reference output $vdref V"
print cs_rstend cs_strobe pair_fraction vd_strobe a1 err_uv recovery_ns
.endc
.end
