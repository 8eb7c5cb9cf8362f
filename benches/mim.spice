* mim: bottom-plate capacitance of the reference cap_mim_m3_1 array to substrate
Vbot bot 0 dc 0 ac 1
Vtop top 0 dc {vdd}
Xmim top bot mim_w12_l12_r2_c2

* the top plate's source carries the array's current, and the bottom plate's the substrate's too
.control
ac lin 1 1meg 1meg
let array = imag(i(vtop))
let bottom = imag(-i(vbot)) - array
let cap_ff = array / (2 * pi * 1e6) * 1e15
let bottom_pct = bottom / array * 100
echo "cap_ff = $&cap_ff"
echo "bottom_pct = $&bottom_pct"
.endc
.end
