* one replica discharge to 0.3 vref against DAC settling to half an LSB, same driver and capacitor
.lib {{ models }} {{ corner }}
.temp {{ temp }}

.param vsup={{ vdd }} half_lsb={{ vdd / 2 ** (bits + 1) }}
vdd vdd 0 {vsup}
vdrive drive 0 pulse(0 {vsup} 1n 0.1n 0.1n 100n 200n)

* replica, discharged from vref
xcrep rep 0 sky130_fd_pr__cap_mim_m3_1 W={{ cap_side }} L={{ cap_side }} MF=1
xmrep rep drive 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={{ driver_width }} nf=1
* DAC capacitor after a VREF/2 step, settling towards ground
xcdac dac 0 sky130_fd_pr__cap_mim_m3_1 W={{ cap_side }} L={{ cap_side }} MF=1
xmdac dac drive 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={{ driver_width }} nf=1
.ic v(rep)={vsup} v(dac)={vsup / 2}

.control
set num_threads=1
tran 1p 60n uic
meas tran t_replica trig v(drive) val={{ vdd / 2 }} rise=1 targ v(rep) val={{ 0.3 * vdd }} fall=1
meas tran t_settle trig v(drive) val={{ vdd / 2 }} rise=1 targ v(dac) val={{ vdd / 2 ** (bits + 1) }} fall=1
let track_ratio = t_replica / t_settle
print track_ratio
.endc
.end
