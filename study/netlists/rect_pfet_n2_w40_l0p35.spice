* written by study/netlists.py from gwarn's geometry; edit the script, not this file
* 2 stages of pfet_01v8_lvt with its n-well at the cathode W 40 um L 0.35 um in 8 fingers; pump and storage arrays of 6 units of 12 um by 12 um
.subckt rect_pfet_n2_w40_l0p35 RF OUT GND
* stage 1
XA1 P1 P1 GND P1 sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XWA1 GND P1 study_well area=59.637 perim=30.89
XB1 O1 O1 P1 O1 sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XWB1 GND O1 study_well area=59.637 perim=30.89
XCP1_1 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_2 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_3 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_4 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_5 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_6 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP1 P1 GND 22.9516f
XCS1_1 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_2 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_3 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_4 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_5 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_6 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* stage 2
XA2 P2 P2 O1 P2 sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XWA2 GND P2 study_well area=59.637 perim=30.89
XB2 OUT OUT P2 OUT sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XWB2 GND OUT study_well area=59.637 perim=30.89
XCP2_1 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_2 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_3 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_4 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_5 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_6 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP2 P2 GND 22.9516f
XCS2_1 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_2 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_3 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_4 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_5 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_6 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
.ends rect_pfet_n2_w40_l0p35
