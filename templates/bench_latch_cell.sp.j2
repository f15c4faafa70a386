* {{ cell }}: decisions at +-{{ "%g" % (overdrive * 1e3) }} mV and hold through the StrongARM reset
.lib {{ models }} {{ corner }}
.include {{ netlist }}
.temp {{ temp }}

.param vsup={{ vdd }} vcm={{ common_mode }} vod={{ overdrive }}
vdd vdd 0 {vsup}
vss vss 0 0
vcm cm 0 {vcm}

* +vod, then -vod, then +vod again, each held for one 40 ns period
vip inp cm pwl(0 {vod/2} 39.5n {vod/2} 40n {-vod/2} 79.5n {-vod/2} 80n {vod/2})
vin inn cm pwl(0 {-vod/2} 39.5n {-vod/2} 40n {vod/2} 79.5n {vod/2} 80n {-vod/2})
vlatch latch 0 pulse(0 {vsup} 10n 0.2n 0.2n 15n 40n)
xdut inp inn latch outp outn vdd vss {{ cell }}
bdiff diff 0 v=v(outp)-v(outn)

.control
set num_threads=1
tran 20p 130n
meas tran decide1 find v(diff) at=24n
meas tran hold1 min v(diff) from=26n to=50n
meas tran decide2 find v(diff) at=64n
meas tran hold2 max v(diff) from=66n to=90n
meas tran decide3 find v(diff) at=104n
meas tran hold3 min v(diff) from=106n to=130n
* the first strobe may find the SR latch already in its state, so time the second
meas tran delay trig v(latch) val={{ vdd / 2 }} rise=2 targ v(diff) val=0 fall=1 td=50n
.endc
.end
