* stand-in rectifier for the current table: 10 kohm and 260 fF at RF, and 6 uA into OUT less 1 Mohm to GND
.subckt rectifier RF OUT GND
Rp RF GND 10k
Cin RF GND 260f
Iout GND OUT dc 6e-06
Rout OUT GND 1meg
.ends rectifier
