* stand-in MOS-capacitor array of 798 fF, 3.99 fF/um2 over a 200 um2 layout
.subckt moscap_nfet_01v8_w10_l10_r2_c2 G B
C1 G B 798f
.ends
