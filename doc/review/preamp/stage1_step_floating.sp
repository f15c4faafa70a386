Stage-1 decision after the full-scale decision, 20 pF floating inputs
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
.param supply=5.5

* corners run, with the correction that stage1_step_recovery.sp finds for vos = 1 mV
*   tt 27 5.0 (16.3423 mV), ss 125 4.5 (16.1923 mV), ff -40 5.5 (16.4898 mV),
*   ss -40 4.5 (16.3071 mV), ff 125 5.5 (16.3636 mV), tt 85 5.0 (16.2632 mV)
.param vos=1m vcorr=16.4898m lsb=76.3u vb=1.5 full=1

* inputs sampled at 0 V, then moved through 20 pF from the bottom plates
* full=1 passes through the full-scale decision (inp near VREF) before the step at 60 ns.
Vbotp botp 0 pwl(0 0 12n 0 13n {full*supply+(1-full)*(supply/2-lsb)} 60n {full*supply+(1-full)*(supply/2-lsb)} 61n {supply/2-lsb})
Vbotn botn 0 pwl(0 0 12n 0 13n {supply/2})
Csp inp botp 20p
Csn inn botn 20p
Vsample sample 0 pwl(0 1 10n 1 10.2n 0)
Ssp inp 0 sample 0 switch
Ssn inn 0 sample 0 switch
.model switch sw vt=0.5 vh=0.1 ron=10 roff=1e13

* stage 1, ideal tail
Vdd vdd 0 {supply}
Itail vdd cs 200u
Vos inp gatep {vos}
XM1 outp gatep cs cs sky130_fd_pr__pfet_g5v0d10v5 W=800 L=2 nf=40
XM2 outn inn cs cs sky130_fd_pr__pfet_g5v0d10v5 W=800 L=2 nf=40
XR1 outp 0 0 sky130_fd_pr__res_xhigh_po_5p73 L=14.09
XR2 outn 0 0 sky130_fd_pr__res_xhigh_po_5p73 L=14.09
XC1 outp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC2 outn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* auxiliary pair with the stored correction
Iaux vdd acs 20u
XA1 outp gap acs acs sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2
XA2 outn gan acs acs sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2
Vgan gan 0 {vb}
Vcorr gap gan {vcorr}

* output reset 60 ns to 65 ns, strobe read at 90 ns
Vrst rst 0 pulse(0 {supply} 60n 0.2n 0.2n 4.8n 1)
XS outp rst outn 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5

.control
set num_threads=1

* reference, straight to the final code
alterparam full = 0
reset
tran 20p 120n
let vdt = v(outp)-v(outn)
let vind = v(inp)-v(inn)
meas tran vin_ref find vind at=90n
meas tran cs_ref find v(cs) at=90n
meas tran vd_ref find vdt at=90n
set vdref = $&vd_ref
set vinref = $&vin_ref
set csref = $&cs_ref

* through the full-scale decision
alterparam full = 1
reset
tran 20p 120n
let vdt = v(outp)-v(outn)
let vind = v(inp)-v(inn)
meas tran vin_fs find vind at=50n
meas tran vin_step find vind at=90n
meas tran cs_rstend find v(cs) at=65n
meas tran cs_strobe find v(cs) at=90n
meas tran vd_strobe find vdt at=90n

* results, error referred to the stage-1 input
let a1 = $vdref/(-$vinref)
let err_uv = (vd_strobe-$vdref)/a1*1e6
echo "reference output $vdref V, input $vinref V, cs $csref V"
print vin_fs vin_step cs_rstend cs_strobe vd_strobe a1 err_uv
.endc
.end
