* stand-in comparator: DATA rises where ENV passes REF by 10 mV and falls where it is -30 mV
* from REF, through a time constant of 1n; 20 nA from OUT with DATA low, 30 nA with DATA high,
* and 10 nA more through ICOMP's diode
.subckt comparator OUT GND ENV REF DATA ICOMP
Bq q GND V = (V(ENV) - V(REF) > (V(DATA) > 0.5 * V(OUT) ? -30m : 10m)) ? V(OUT) : 0
Rq q DATA 1k
Cq DATA GND {1n / 1k}
Rd OUT ICOMP 1Meg
Bs OUT GND I = 20n + (30n - 20n) * (V(DATA) > 0.5 * V(OUT))
.ends comparator
