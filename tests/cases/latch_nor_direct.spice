* The plan's first latch: the NOR SR latch driven straight from the StrongARM outputs.
* Kept to show design review case L1; rendered by arnos cells from the first hand sizes.

.subckt comparator16_latch inp inn latch outp outn vdd vss

* strobe inverter
XMIP clkb latch vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
XMIN clkb latch vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1

* tail and input pair
XMTAIL tail clkb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=2 m=1
XMINP pa inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=2 m=1
XMINN pb inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=2 m=1

* cross-coupled pairs
XMCPN xn xp pa vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 m=1
XMCPP xp xn pb vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 m=1
XMCNN xn xp vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
XMCNP xp xn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1

* reset pulls every inner node low
XMRXN xn clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XMRXP xp clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XMRPA pa clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XMRPB pb clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1

* NOR SR latch, holds the decision while both StrongARM outputs are low
XMNPA1 nora xn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
XMNPA2 outp outn nora vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
XMNNA1 outp xn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XMNNA2 outp outn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XMNPB1 norb xp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
XMNPB2 outn outp norb vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
XMNNB1 outn xp vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XMNNB2 outn outp vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1

.ends comparator16_latch
