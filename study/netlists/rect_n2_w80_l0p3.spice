* written by study/netlists.py from gwarn's geometry; edit the script, not this file
* 2 stages of nfet_01v8_lvt W 80 um L 0.3 um in 16 fingers; pump and storage arrays of 10 units of 12 um by 12 um
.subckt rect_n2_w80_l0p3 RF OUT GND
* stage 1
XA1 GND GND P1 GND sky130_fd_pr__nfet_01v8_lvt W=80 L=0.3 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625
XJA1 GND OUT gwarn_tub area=97.8102 perim=40.49
XDA1 GND OUT study_deep area=147.189 perim=49.29
XB1 P1 P1 O1 P1 sky130_fd_pr__nfet_01v8_lvt W=80 L=0.3 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625
XJB1 P1 OUT gwarn_tub area=97.8102 perim=40.49
XDB1 GND OUT study_deep area=147.189 perim=49.29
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
XA2 O1 O1 P2 O1 sky130_fd_pr__nfet_01v8_lvt W=80 L=0.3 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625
XJA2 O1 OUT gwarn_tub area=97.8102 perim=40.49
XDA2 GND OUT study_deep area=147.189 perim=49.29
XB2 P2 P2 OUT P2 sky130_fd_pr__nfet_01v8_lvt W=80 L=0.3 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625
XJB2 P2 OUT gwarn_tub area=97.8102 perim=40.49
XDB2 GND OUT study_deep area=147.189 perim=49.29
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
XCS2_1 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_2 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_3 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_4 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_5 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_6 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_7 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_8 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_9 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_10 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
.ends rect_n2_w80_l0p3
