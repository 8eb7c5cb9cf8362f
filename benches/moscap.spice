* moscap: small-signal capacitance of the reference MOS-capacitor array at a bias of the supply
Vg g 0 dc {vdd} ac 1
Vb b 0 0
Xcap g b moscap_nfet_01v8_w10_l10_r2_c2

.control
ac lin 1 1meg 1meg
let cap_ff = imag(-i(vg)) / (2 * pi * 1e6) * 1e15
echo "cap_ff = $&cap_ff"
.endc
.end
