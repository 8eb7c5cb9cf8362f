* stand-in rectifier for the startup bench: 10 kohm and 260 fF at RF, and a constant current into OUT
* o1 and aux, the storage nodes whose means the current table takes, sit at 0 V through 1 Mohm
.subckt rectifier RF OUT GND
Rp RF GND 10k
Cin RF GND 260f
Iout GND OUT dc 6.0190e-06
Ro1 o1 GND 1meg
Raux aux GND 1meg
.ends rectifier
