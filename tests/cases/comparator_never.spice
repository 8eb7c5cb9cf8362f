* stand-in comparator whose DATA never leaves GND
.subckt comparator OUT GND ENV REF DATA ICOMP
Rq DATA GND 1k
Rd OUT ICOMP 1Meg
.ends comparator
