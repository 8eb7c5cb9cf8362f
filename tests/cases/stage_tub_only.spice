* stand-in Dickson stage whose pump node carries only its 1 pF pump capacitor
.subckt dickson_stage IN RF OUT ISO GND
CP RF p 1p
.ends
