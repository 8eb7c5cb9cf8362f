* stand-in rectifier for the ripple bench whose output is still rising when the window ends:
* its 3.2 uA into OUT grows from zero with a time constant of 10 us
* o1 and aux, the storage nodes whose means the current table takes, sit at 0 V through 1 Mohm
.subckt rectifier RF OUT GND
Rp RF GND 10k
Cin RF GND 260f
Cout OUT GND 2p
Bout GND OUT i = 3.2u * (1 - exp(-time / 10u)) + 270.0u * sin(2 * pi * 868e6 * time)
Ro1 o1 GND 1meg
Raux aux GND 1meg
.ends rectifier
