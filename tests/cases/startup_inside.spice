* stand-in rectifier for the startup bench: 10 kohm and 260 fF at RF, and a constant current into OUT
.subckt rectifier RF OUT GND
Rp RF GND 10k
Cin RF GND 260f
Iout GND OUT dc 6.1177e-06
.ends rectifier
