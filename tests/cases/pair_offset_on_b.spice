* stand-in pair whose B side needs 2.1 mV less gate voltage for the same current
.subckt pair_nfet_01v8_w8_l4_f4_cc DA DB GA GB S B
XA DA GA S B sky130_fd_pr__nfet_01v8 w=8 l=4
Voffset GBI GB 2.1m
XB DB GBI S B sky130_fd_pr__nfet_01v8 w=8 l=4
.ends
