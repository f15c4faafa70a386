* replica chain of four discharges against one DAC settling, one corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vsup=VSUP
.options reltol=1e-4 abstol=1e-13 vntol=1e-8

.subckt inv in out vdd vss wn=1 wp=2
XN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wn} nf=1
XP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wp} nf=1
.ends

.subckt schmitt in out vdd vss
XN1 out in n1 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XN2 n1 in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XN3 vdd out n1 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XP4 p1 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1
XP5 out in p1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XP6 vss out p1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.7 nf=1
.ends

* switch driver and its capacitor
.subckt stage go node vdd vss
Xdrv go node vdd vss inv wn=2 wp=4
Xc node vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
.ends

Vdd vdd 0 {vsup}
Vcyc cyc 0 PWL(0 0 1n 0 1.1n {vsup})
Xb1 cyc cb vdd 0 inv wn=1 wp=2
Xb2 cb go1 vdd 0 inv wn=1 wp=2
Xb3 cyc cbd vdd 0 inv wn=1 wp=2
Xb4 cbd god vdd 0 inv wn=1 wp=2

* DAC bottom plate copy
Xdac god dac vdd 0 stage

* replica chain
Xr1 go1 r1 vdd 0 stage
Xs1 r1 go2 vdd 0 schmitt
Xr2 go2 r2 vdd 0 stage
Xs2 r2 go3 vdd 0 schmitt
Xr3 go3 r3 vdd 0 stage
Xs3 r3 go4 vdd 0 schmitt
Xr4 go4 r4 vdd 0 stage
Xs4 r4 done vdd 0 schmitt

.control
set num_threads=1
tran 2p 14n 0 2p
meas tran t0 when v(cyc)=HALF rise=1
meas tran t16 when v(dac)=L16 fall=1
meas tran t14 when v(dac)=L14 fall=1
meas tran tr1 when v(r1)=THR fall=1
meas tran td2 when v(go2)=HALF rise=1
meas tran tdone when v(done)=HALF rise=1
let s16 = t16-t0
let s14 = t14-t0
let one = tr1-t0
let step = td2-t0
let chain = tdone-t0
let q1 = one/s16
let q16 = chain/s16
let q14 = chain/s14
echo "RESULT CORNER TEMP VSUP settle16=$&s16 settle14=$&s14 one_to_thr=$&one one_step=$&step chain4=$&chain one_over_settle=$&q1 ratio16=$&q16 ratio14=$&q14"
.endc
.end
