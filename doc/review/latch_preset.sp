* PMOS-input StrongARM, output inverters and NAND SR latch, one strobe
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vsup=VSUP vid=VID
.options reltol=1e-4 abstol=1e-13 vntol=1e-7

.subckt inv in out vdd vss wn=1 wp=2
XN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wn} nf=1
XP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wp} nf=1
.ends

.subckt nand2 a b out vdd vss
XN1 out a m vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1
XN2 m b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1
XP1 out a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XP2 out b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
.ends

Vdd vdd 0 {vsup}
Vlat lat 0 PWL(0 0 2n 0 2.1n {vsup})
Xlb lat latb vdd 0 inv wn=2 wp=4
Vinp inp 0 {0.7+vid/2}
Vinn inn 0 {0.7-vid/2}

* StrongARM
XT s latb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1
XI1 p inp s vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1
XI2 q inn s vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1
XC1 x y p vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XC2 y x q vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XC3 x y 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XC4 y x 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XR1 p latb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XR2 q latb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XR3 x latb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XR4 y latb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1

* inverters and NAND latch, preset to the opposite decision
Xix x sx vdd 0 inv wn=1 wp=2
Xiy y sy vdd 0 inv wn=1 wp=2
Xn1 sx outn outp vdd 0 nand2
Xn2 sy outp outn vdd 0 nand2
.ic v(outp)=PRESETP v(outn)=PRESETN

.control
set num_threads=1
tran 2p 12n 0 5p
meas tran t0 when v(lat)=HALF rise=1 td=1.9n
meas tran tx when v(x)=HALF rise=1 td=1.9n
meas tran ty when v(y)=HALF rise=1 td=1.9n
meas tran tsx when v(sx)=HALF fall=1 td=1.9n
meas tran toutp when v(outp)=HALF rise=1 td=1.9n
meas tran toutn when v(outn)=HALF fall=1 td=1.9n
let both = min(v(x), v(y))
meas tran xycm max both from=2n to=12n
let bothlow = max(v(sx), v(sy))
meas tran sxsy_min min bothlow from=2.2n to=12n
let dsa = tx-t0
let dout = toutp-t0
let dadd = toutp-tx
let dty = ty-t0
echo "RESULT CORNER TEMP VSUP vid=VID preset_outp=PRESETP y_at=$&dty strongarm=$&dsa outp=$&dout added=$&dadd xy_common_max=$&xycm inverter_outs_max_min=$&sxsy_min"
.endc
.end
