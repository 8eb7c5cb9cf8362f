* written by signoff extract signoff/primitives.toml dickson_stage from the stage of study/results/chosen.toml; a test input of tests/test_measure_tubs.py
* dickson_stage, extracted by Magic
.subckt dickson_stage IN RF OUT ISO GND
X0 OUT p p p sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.3
X1 RF p sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X2 OUT p p p sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X3 IN IN p IN sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X4 p p OUT p sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X5 RF p sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X6 p IN IN IN sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.3
X7 p p OUT p sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X8 p IN IN IN sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X9 RF p sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X10 OUT p p p sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X11 RF p sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X12 IN IN p IN sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X13 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X14 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X15 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X16 p p OUT p sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X17 RF p sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X18 p IN IN IN sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X19 p IN IN IN sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X20 OUT p p p sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X21 IN IN p IN sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X22 RF p sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X23 IN IN p IN sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.3
X24 p p OUT p sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.3
X25 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X26 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X27 OUT GND sky130_fd_pr__cap_mim_m3_1 l=12 w=12
Cw0 GND ISO 3.35474e-14
Cw1 GND OUT 1.2223e-13
Cw2 GND RF 4.33641e-15
Cw3 GND p 2.52067e-14
Cw4 IN ISO 1.00986e-14
Cw5 IN RF 8.592e-17
Cw6 IN p 8.57791e-15
Cw7 ISO OUT 2.667e-16
Cw8 ISO RF 1.8698e-16
Cw9 ISO p 1.15166e-14
Cw10 OUT RF 3.8684e-16
Cw11 OUT p 8.51888e-15
Cw12 RF p 1.135e-13
.ends dickson_stage
