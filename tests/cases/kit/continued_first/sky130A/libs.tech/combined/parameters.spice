* the .param line before the continuation is missing
+ sw_sky130_fd_pr__res_xhigh_po_rs = 2000.0
.param sw_poly_head_res = 100.0
