* stand-in rectifier for the sens bench: 10 kohm and 260 fF at RF, and K v(RF)^2 into OUT,
* whose average K A^2 / 2 is 2 uA at the amplitude A = sqrt(4 uA / K)
.subckt rectifier RF OUT GND
Rp RF GND 10k
Cin RF GND 260f
Bout GND OUT i = 6.1864e-06 * v(RF, GND) * v(RF, GND)
.ends rectifier
