* stand-in Dickson stage of a 1 pF pump capacitor on a pump node with 101 fF to ground
.subckt dickson_stage IN RF OUT ISO GND
CP RF p 1p
CN p GND 101f
.ends
