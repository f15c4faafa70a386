* garbled: the xhigh_po body model has lost its temperature terms
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rbody r0 r1 resbody r = {sw_sky130_fd_pr__res_xhigh_po_rs*l/w}
.model resbody r
.ends sky130_fd_pr__res_xhigh_po
