* stand-in MOS-capacitor array of 802 fF, 4.01 fF/um2 over a 200 um2 layout
.subckt moscap_nfet_01v8_w10_l10_r2_c2 G B
C1 G B 802f
.ends
