.param sw_sky130_fd_pr__res_xhigh_po_rs = {abc}
