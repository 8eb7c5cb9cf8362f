* stand-in rectifier for the ripple estimate: 30 fF from P2 to OUT and 5 pF from OUT to GND
.subckt rectifier RF OUT GND
CF p2 OUT 30f
CO OUT GND 5p
CP RF p2 1p
.ends rectifier
