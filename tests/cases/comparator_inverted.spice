* stand-in comparator of the wrong sense: DATA is high while ENV is below REF
.subckt comparator OUT GND ENV REF DATA ICOMP
Bq q GND V = (V(ENV) - V(REF) < (V(DATA) > 0.5 * V(OUT) ? 15m : -15m)) ? V(OUT) : 0
Rq q DATA 1k
Cq DATA GND 1p
Rd OUT ICOMP 1Meg
.ends comparator
