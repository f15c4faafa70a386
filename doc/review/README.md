# Decks of the second review

These ngspice decks back the figures of cases C1 to C3 in the design review
table (doc/design_review.rst). They are kept as the reviewer left them. Words
in capitals (CORNER, TEMP, VSUP, VHALF, WP, LP and the like) are replaced for
each run, as trip.sh does for the latch decks. They load the sky130A models
from /opt/pdk and ran on ngspice 45. CI does not run them.

| deck | case |
|---|---|
| s1_resid.sp, s1_resid_sup.sp, s1_resid_bulkvdd.sp, s1_pair_ss.sp | C1, stage-1 offset residual between 0 V and VREF/2 |
| latch_preset.sp, latch_nonand.sp, latch_skew.sp, latch_buf2.sp, trip.sh | C2, latch trip point against the state held |
| timer_chain.sp, timer_chain_x3.sp, timer_chain_x3_half.sp, timer_chain_x3_n3.sp | C3, chained replica discharges against DAC settling |
| schmitt_dc.sp | Schmitt threshold as a fraction of vref |
