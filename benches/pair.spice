* pair: gate voltage difference of the reference nfet pair at equal 1 uA drain currents
Vdd vdd 0 {vdd}
Ia vdd ga 1u
Ib vdd gb 1u
Xpair ga gb ga gb 0 0 pair_nfet_01v8_w8_l4_f4_cc

.control
op
let offset_mv = (v(ga) - v(gb)) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
