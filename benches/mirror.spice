* mirror: current ratio error of the reference 1:1 nfet mirror at 1 uA
Vdd vdd 0 {vdd}
Iin vdd in 1u
Vout out 0 {vdd/2}
Xmirror in out 0 0 mirror_nfet_01v8_w8_l20_f4_n1

.control
op
let iout = -i(vout)
let ratio_err_pct = (iout / 1e-6 - 1) * 100
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
