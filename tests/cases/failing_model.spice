* stand-in rectifier whose device has no model, so ngspice stops before it simulates
.subckt rectifier RF OUT GND
XD RF RF OUT GND no_such_model w=1 l=0.15
.ends rectifier
