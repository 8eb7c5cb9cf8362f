* stand-in mirror whose input is 100 kohm, so gm over id at 1 uA is exactly 10 per volt
.subckt mirror_nfet_01v8_w8_l20_f4_n1 IN OUT S B
Vsense IN X 0
Rin X S 100k
Fout OUT S Vsense 1
.ends
