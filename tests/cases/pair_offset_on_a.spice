* stand-in pair whose A side needs 2.1 mV less gate voltage for the same current
.subckt pair_nfet_01v8_w8_l4_f4_cc DA DB GA GB S B
Voffset GAI GA 2.1m
XA DA GAI S B sky130_fd_pr__nfet_01v8 w=8 l=4
XB DB GB S B sky130_fd_pr__nfet_01v8 w=8 l=4
.ends
