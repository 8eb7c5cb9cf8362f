* stand-in mirror whose output copies the input current times 0.979
.subckt mirror_nfet_01v8_w8_l20_f4_n1 IN OUT S B
Vsense IN X 0
XM X X S B sky130_fd_pr__nfet_01v8 w=8 l=20
Fout OUT S Vsense 0.979
.ends
