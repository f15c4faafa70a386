* garbled: the sheet resistance lacks its corner term
.param sw_sky130_fd_pr__res_xhigh_po_rs = 2000.0
