* a cell file cut off in its first device line
.subckt pair_nfet_01v8_w8_l4_f4_cc DA DB GA GB S B
XA DA GA S B sky130_fd_pr__nfet_01v8 w=8 l=
