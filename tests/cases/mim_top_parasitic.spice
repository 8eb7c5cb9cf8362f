* stand-in MIM array of 1 pF whose top plate, not its bottom plate, has 100 fF to substrate
.subckt mim_w12_l12_r2_c2 TOP BOT
C1 TOP BOT 1p
C2 TOP 0 100f
.ends
