* mirror: current ratio error of the reference 1:1 nfet mirror at 1 uA
Vdd vdd 0 {vdd}
Iin vdd in 1u
Vout out 0 {vdd/2}
Xmirror in out 0 0 mirror_nfet_01v8_w8_l20_f4_n1

.control
op
let ratio_err_pct = (-i(vout) / 1e-6 - 1) * 100
let vin = v(in)
echo "ratio_err_pct = $&ratio_err_pct"

* input gm over id from a 1 % step of the input current
alter iin dc=1.01u
op
let gm_id = 0.01 / (v(in) - op1.vin)
echo "gm_id = $&gm_id"
.endc
.end
