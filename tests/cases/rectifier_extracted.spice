* written by signoff extract signoff/rectifier.toml rectifier from the design of study/results/chosen.toml; a test input of tests/test_rectifier_benches.py
* rectifier, extracted by Magic
.subckt rectifier RF OUT GND
X0 p2 p2 OUT p2 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X1 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X2 GND GND p1 GND sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X3 o1 p1 p1 p1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X4 aux GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X5 p2 o1 o1 o1 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.3
X6 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X7 o1 p1 p1 p1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X8 o1 o1 p2 o1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.3
X9 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X10 RF p1 sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X11 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X12 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X13 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X14 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X15 OUT p2 p2 p2 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X16 p2 p2 OUT p2 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X17 p1 GND GND GND sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X18 p1 p1 o1 p1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.3
X19 OUT p2 p2 p2 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X20 RF p2 sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X21 o1 GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X22 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X23 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X24 p2 p2 OUT p2 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X25 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X26 RF p1 sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X27 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X28 p2 o1 o1 o1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X29 o1 o1 p2 o1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X30 GND GND p1 GND sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X31 p1 p1 o1 p1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X32 RF p2 sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X33 RF p2 sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X34 p2 o1 o1 o1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X35 RF p1 sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X36 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X37 RF p1 sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X38 p1 p1 o1 p1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X39 o1 GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X40 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X41 o1 p1 p1 p1 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.3
X42 OUT p2 p2 p2 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X43 p1 GND GND GND sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X44 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X45 o1 GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X46 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X47 o1 o1 p2 o1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X48 p2 o1 o1 o1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X49 p1 GND GND GND sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X50 o1 p1 p1 p1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X51 o1 GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X52 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X53 px px aux px sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
X54 o1 o1 p2 o1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X55 p1 p1 o1 p1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X56 RF px sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X57 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X58 RF p2 sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X59 o1 GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X60 RF p2 sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X61 p1 GND GND GND sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.3
X62 o1 GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X63 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X64 aux GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X65 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X66 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X67 OUT OUT px OUT sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
X68 OUT p2 p2 p2 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.3
X69 GND GND p1 GND sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.3
X70 p2 p2 OUT p2 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.3
X71 RF px sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X72 GND GND p1 GND sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X73 RF p2 sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X74 RF p1 sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X75 RF p1 sky130_fd_pr__cap_mim_m3_1 l=12 w=12
Cw0 GND OUT 4.8353e-13
Cw1 GND RF 1.64186e-14
Cw2 GND aux 1.0529e-13
Cw3 GND o1 1.2597e-13
Cw4 GND p1 3.24772e-14
Cw5 GND p2 2.39062e-14
Cw6 GND px 1.23369e-14
Cw7 OUT RF 1.27911e-15
Cw8 OUT aux 1.19055e-14
Cw9 OUT o1 1.17717e-14
Cw10 OUT p1 1.19359e-14
Cw11 OUT p2 1.08407e-14
Cw12 OUT px 1.99591e-15
Cw13 RF aux 1.05531e-15
Cw14 RF o1 8.9419e-16
Cw15 RF p1 1.1354e-13
Cw16 RF p2 1.141e-13
Cw17 RF px 3.9677e-14
Cw18 aux o1 1.294e-17
Cw19 aux p2 1.04981e-14
Cw20 aux px 8.75384e-15
Cw21 o1 p1 9.51382e-15
Cw22 o1 p2 8.59763e-15
Cw23 p1 p2 3.05e-18
Cw24 p2 px 3.16e-18
.ends rectifier
