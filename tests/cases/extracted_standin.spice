* stand-in of Magic's C-only extraction of a two-stage rectifier with its auxiliary stage
.subckt rectifier RF OUT GND
X0 p2 p2 OUT p2 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X1 GND GND p1 GND sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X2 p1 p1 o1 p1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X3 o1 o1 p2 o1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X4 OUT OUT px OUT sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
X5 px px aux px sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
X6 RF p1 sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X7 RF p2 sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X8 RF px sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X9 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
Cw0 GND OUT 4.8e-13
Cw1 OUT p1 1.2e-14
Cw2 OUT o1 5e-15
Cw3 aux p2 1e-12
Cw4 OUT aux 1.1e-14
Cw5 aux px 8e-15
.ends rectifier
