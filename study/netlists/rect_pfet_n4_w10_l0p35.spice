* written by study/netlists.py from gwarn's geometry; edit the script, not this file
* 4 stages of pfet_01v8_lvt with its n-well at the cathode W 10 um L 0.35 um in 2 fingers; pump and storage arrays of 4 units of 12 um by 12 um
.subckt rect_pfet_n4_w10_l0p35 RF OUT GND
* stage 1
XA1 P1 P1 GND P1 sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XWA1 GND P1 study_well area=29.973 perim=23.21
XB1 O1 O1 P1 O1 sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XWB1 GND O1 study_well area=29.973 perim=23.21
XCP1_1 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_2 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_3 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_4 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP1 P1 GND 16.5085f
XCS1_1 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_2 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_3 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_4 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* stage 2
XA2 P2 P2 O1 P2 sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XWA2 GND P2 study_well area=29.973 perim=23.21
XB2 O2 O2 P2 O2 sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XWB2 GND O2 study_well area=29.973 perim=23.21
XCP2_1 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_2 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_3 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_4 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP2 P2 GND 16.5085f
XCS2_1 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_2 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_3 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_4 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* stage 3
XA3 P3 P3 O2 P3 sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XWA3 GND P3 study_well area=29.973 perim=23.21
XB3 O3 O3 P3 O3 sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XWB3 GND O3 study_well area=29.973 perim=23.21
XCP3_1 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_2 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_3 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_4 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP3 P3 GND 16.5085f
XCS3_1 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_2 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_3 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_4 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* stage 4
XA4 P4 P4 O3 P4 sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XWA4 GND P4 study_well area=29.973 perim=23.21
XB4 OUT OUT P4 OUT sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XWB4 GND OUT study_well area=29.973 perim=23.21
XCP4_1 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_2 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_3 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_4 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP4 P4 GND 16.5085f
XCS4_1 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_2 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_3 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_4 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
.ends rect_pfet_n4_w10_l0p35
