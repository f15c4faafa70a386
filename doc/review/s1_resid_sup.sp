* stage-1 pair in own well: offset nulled at 0 V common mode, residual at VREF/2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.param wp=WP lp=LP
Vdd vdd 0 VSUP
Itail vdd s 300u
Vcm cm 0 0
Vid inpx cm 0
Vos inp inpx 5.1m
X1 outn inp s s sky130_fd_pr__pfet_g5v0d10v5 L={lp} W={wp} nf=1
X2 outp cm s s sky130_fd_pr__pfet_g5v0d10v5 L={lp} W={wp} nf=1
R1 outn 0 RL
R2 outp 0 RL
Ic outn outp 0
.control
set num_threads=1
set temp=TEMP
op
let t = v(outp)-v(outn)
set v0 = $&t
let t = (v(outp)+v(outn))/2
set ocm = $&t
alter Ic dc=1u
op
let t = v(outp)-v(outn)
set v1 = $&t
let t = -1u*$v0 /( $v1 - $v0 )
set icorr = $&t
alter Ic dc=$icorr
op
let t = v(outp)-v(outn)
set chk = $&t
alter Vcm dc=VHALF
op
let t = v(outp)-v(outn)
set w0 = $&t
let t = VSUP-v(s)
set hr = $&t
alter Vid dc=1m
op
let t = v(outp)-v(outn)
set w1 = $&t
let t = -1e-3*$w0 /( $w1 - $w0 )*1e6
set resid = $&t
let t = ( $w1 - $w0 )/1m
set gain = $&t
echo "RESULT CORNER TEMP vdd=VSUP vcm_dec=VHALF W=WP L=LP RL=RL outcm=$ocm null=$chk tail_headroom=$hr gain_vref2=$gain resid_uV=$resid"
.endc
.end
