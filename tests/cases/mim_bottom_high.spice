* stand-in MIM array of 1 pF whose bottom plate has 50.5 fF to substrate
.subckt mim_w12_l12_r2_c2 TOP BOT
C1 TOP BOT 1p
C2 BOT 0 50.5f
.ends
