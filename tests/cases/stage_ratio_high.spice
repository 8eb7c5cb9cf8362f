* stand-in Dickson stage of a 1 pF pump capacitor on a pump node with 99 fF to ground
.subckt dickson_stage IN RF OUT ISO GND
CP RF p 1p
CN p GND 99f
.ends
