* {{ cell }}: decisions at +-{{ "%g" % (overdrive * 1e3) }} mV and hold through the StrongARM reset
.lib {{ models }} {{ corner }}
.include {{ netlist }}
.temp {{ temp }}

.param vsup={{ vdd }} vcm={{ common_mode }} vod={{ overdrive }}
vdd vdd 0 {vsup}
vss vss 0 0
vcm cm 0 {vcm}

* +vod, +vod, -vod, -vod, +vod, one 40 ns period each, so that every decision
* is taken once against the state held before it and once along with it
vip inp cm pwl(0 {vod/2} 79.5n {vod/2} 80n {-vod/2} 159.5n {-vod/2} 160n {vod/2})
vin inn cm pwl(0 {-vod/2} 79.5n {-vod/2} 80n {vod/2} 159.5n {vod/2} 160n {-vod/2})
vlatch latch 0 pulse(0 {vsup} 10n 0.2n 0.2n 15n 40n)
xdut inp inn latch outp outn vdd vss {{ cell }}
bdiff diff 0 v=v(outp)-v(outn)

.control
set num_threads=1
tran 20p 210n
meas tran decide1 find v(diff) at=24n
meas tran hold1 min v(diff) from=26n to=50n
meas tran decide2 find v(diff) at=64n
meas tran hold2 min v(diff) from=66n to=90n
meas tran decide3 find v(diff) at=104n
meas tran hold3 max v(diff) from=106n to=130n
meas tran decide4 find v(diff) at=144n
meas tran hold4 max v(diff) from=146n to=170n
meas tran decide5 find v(diff) at=184n
meas tran hold5 min v(diff) from=186n to=210n
* the first strobe may find the SR latch already in its state, so time the third
meas tran delay trig v(latch) val={{ vdd / 2 }} rise=3 targ v(diff) val=0 fall=1 td=90n
.endc
.end
