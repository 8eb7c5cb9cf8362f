* a split netlist of a few rectifier nets, a test input of tests/test_resistance.py
.subckt rectifier RF OUT GND
X1 p1__t1 p1__t2 o1__t1 p1__t3 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3
X2 OUT__t1 OUT__t2 px__t1 OUT__t3 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3
X3 RF__t1 p1__t4 sky130_fd_pr__cap_mim_m3_1 l=12 w=12
Rw0 p1 p1__t2 100
Rw1 p1__t1 p1 50
Rw2 p1 p1__t4 2
Rw3 RF RF__t1 1
Rw4 OUT OUT__t2 700
Rw5 o1 o1__t1 10
Rw6 px px__t1 5
Rw7 aux aux__t1 3
Rw8 p1__t3 p1__t1 20
Rw9 OUT__t1 OUT 30
Rw10 OUT__t3 OUT__t1 40
Cw0 p1__t4 OUT 5e-15
Cw1 p1__t1 p1__t4 1e-15
Cw2 aux__t1 GND 2e-15
.ends rectifier
