* a small netlist in the form Magic's extraction gives, with resistance pieces NET__PIECE
.subckt rectifier RF OUT GND
X0 p1__a GND__b GND__c GND sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X1 RF__t1 p1__a sky130_fd_pr__cap_mim_m3_1 l=12 w=12
Rw0 RF RF__t1 2.5
Cw0 GND RF 1.0e-14
Cw1 RF__t1 GND 6.4f
Cw2 p1__a RF__t1 1.1354e-13
Cw3 p1 p1__a 3e-15
Cw4 GND p1__a 3.25068e-14
.ends
