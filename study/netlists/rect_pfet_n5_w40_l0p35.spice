* written by study/netlists.py from gwarn's geometry; edit the script, not this file
* 5 stages of pfet_01v8_lvt with its n-well at the cathode W 40 um L 0.35 um in 8 fingers; pump and storage arrays of 6 units of 12 um by 12 um
.subckt rect_pfet_n5_w40_l0p35 RF OUT GND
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
XB2 O2 O2 P2 O2 sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XWB2 GND O2 study_well area=59.637 perim=30.89
XCP2_1 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_2 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_3 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_4 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_5 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_6 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP2 P2 GND 22.9516f
XCS2_1 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_2 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_3 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_4 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_5 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_6 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* stage 3
XA3 P3 P3 O2 P3 sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XWA3 GND P3 study_well area=59.637 perim=30.89
XB3 O3 O3 P3 O3 sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XWB3 GND O3 study_well area=59.637 perim=30.89
XCP3_1 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_2 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_3 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_4 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_5 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_6 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP3 P3 GND 22.9516f
XCS3_1 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_2 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_3 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_4 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_5 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_6 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* stage 4
XA4 P4 P4 O3 P4 sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XWA4 GND P4 study_well area=59.637 perim=30.89
XB4 O4 O4 P4 O4 sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XWB4 GND O4 study_well area=59.637 perim=30.89
XCP4_1 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_2 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_3 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_4 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_5 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_6 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP4 P4 GND 22.9516f
XCS4_1 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_2 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_3 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_4 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_5 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_6 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* stage 5
XA5 P5 P5 O4 P5 sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XWA5 GND P5 study_well area=59.637 perim=30.89
XB5 OUT OUT P5 OUT sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XWB5 GND OUT study_well area=59.637 perim=30.89
XCP5_1 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_2 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_3 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_4 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_5 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_6 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP5 P5 GND 22.9516f
XCS5_1 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_2 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_3 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_4 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_5 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_6 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
.ends rect_pfet_n5_w40_l0p35
