* stand-in comparator: DATA rises where ENV passes REF by 24.9 mV and falls where it is -15.1 mV
* from REF, through a time constant of 1u; 30 nA from OUT with DATA low, 20 nA with DATA high,
* and 10 nA more through ICOMP's diode; 50 fF from ENV to GND and 20 fF from REF to DATA
.subckt comparator OUT GND ENV REF DATA ICOMP
Bq q GND V = (V(ENV) - V(REF) > (V(DATA) > 0.5 * V(OUT) ? -15.1m : 24.9m)) ? V(OUT) : 0
Rq q DATA 1k
Cq DATA GND {1u / 1k}
Rd OUT ICOMP 1Meg
Bs OUT GND I = 30n + (20n - 30n) * (V(DATA) > 0.5 * V(OUT))
Cenv ENV GND 50f
Cref REF DATA 20f
.ends comparator
