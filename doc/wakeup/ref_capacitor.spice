* ref_capacitor: REF held on 1 pF through 1 Gohm, against the figures bench's ref_charge_fc, at tt with OUT at 1.0 V
* Run from the project root after make comparator-sheet: ngspice -b doc/wakeup/ref_capacitor.spice
.include build/comparator-figures/spec/comparator/tt_vdd_1.0/header.spice
.include build/comparator-figures/spec/comparator/tt_vdd_1.0/cells.spice
Vout out 0 pwl(0 0 10u 1)
Vsense out outc 0
Xref out 0 ibleed ipeak iclamp ivalley icomp reference
Xcmp outc 0 env ref data icomp comparator
Cdata data 0 10f
Ehalf half 0 out 0 0.5
Vibleed ibleed half 0
Vipeak ipeak half 0
Viclamp iclamp half 0
Vivalley ivalley half 0
Vrefs refs 0 0.3
Rref refs ref 1G
Cref ref 0 1p
Venv env 0 pwl(0u 0.1 500u 0.1 501u 0.5 600u 0.5 601u 0.1 650u 0.1)
.options method=gear
.control
set num_threads=1
set wr_singlescale
tran 0.01u 650u 0 0.01u
meas tran before avg v(ref) from=590u to=600u
meas tran dip min v(ref) from=600u to=610u
meas tran rise_before avg v(ref) from=490u to=500u
meas tran bump max v(ref) from=500u to=510u
.endc
.end
