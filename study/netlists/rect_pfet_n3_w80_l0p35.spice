* written by study/netlists.py from gwarn's geometry; edit the script, not this file
* 3 stages of pfet_01v8_lvt with its n-well at the cathode W 80 um L 0.35 um in 16 fingers; pump and storage arrays of 10 units of 12 um by 12 um
.subckt rect_pfet_n3_w80_l0p35 RF OUT GND
* stage 1
XA1 P1 P1 GND P1 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625
XWA1 GND P1 study_well area=99.189 perim=41.13
XB1 O1 O1 P1 O1 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625
XWB1 GND O1 study_well area=99.189 perim=41.13
XCP1_1 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_2 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_3 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_4 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_5 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_6 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_7 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_8 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_9 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_10 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP1 P1 GND 35.8378f
XCS1_1 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_2 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_3 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_4 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_5 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_6 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_7 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_8 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_9 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_10 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* stage 2
XA2 P2 P2 O1 P2 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625
XWA2 GND P2 study_well area=99.189 perim=41.13
XB2 O2 O2 P2 O2 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625
XWB2 GND O2 study_well area=99.189 perim=41.13
XCP2_1 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_2 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_3 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_4 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_5 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_6 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_7 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_8 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_9 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_10 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP2 P2 GND 35.8378f
XCS2_1 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_2 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_3 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_4 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_5 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_6 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_7 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_8 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_9 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_10 O2 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* stage 3
XA3 P3 P3 O2 P3 sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625
XWA3 GND P3 study_well area=99.189 perim=41.13
XB3 OUT OUT P3 OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625
XWB3 GND OUT study_well area=99.189 perim=41.13
XCP3_1 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_2 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_3 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_4 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_5 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_6 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_7 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_8 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_9 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_10 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP3 P3 GND 35.8378f
XCS3_1 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_2 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_3 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_4 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_5 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_6 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_7 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_8 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_9 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_10 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
.ends rect_pfet_n3_w80_l0p35
