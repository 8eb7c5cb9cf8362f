* env_capacitance: ENV's small-signal capacitance against the figures bench's env_fall_ff, at tt with OUT at 1.0 V
* Run from the project root after make comparator-sheet: ngspice -b doc/wakeup/env_capacitance.spice
.include build/comparator-figures/spec/comparator/tt_vdd_1.0/header.spice
.include build/comparator-figures/spec/comparator/tt_vdd_1.0/cells.spice
Vout out 0 1.0
Vsense out outc 0
Xref out 0 ibleed ipeak iclamp ivalley icomp reference
Xcmp outc 0 env ref data icomp comparator
Cdata data 0 10f
Ehalf half 0 out 0 0.5
Vibleed ibleed half 0
Vipeak ipeak half 0
Viclamp iclamp half 0
Vivalley ivalley half 0
Vref ref 0 0.3
Venv env 0 dc 0.5 ac 1
.control
set num_threads=1
foreach level 0.5 0.45 0.4 0.35 0.3 0.25 0.2 0.15 0.1
  alter venv dc = $level
  op
  ac lin 1 1e4 1e4
  let c = imag(-i(venv))/(2*3.14159265*1e4)
  print $level c
  setplot const
end
.endc
.end
