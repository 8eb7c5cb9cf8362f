* written by study/netlists.py from gwarn's geometry; edit the script, not this file
* 5 stages of nfet_01v8_lvt W 80 um L 0.3 um in 16 fingers; pump and storage arrays of 10 units of 12 um by 12 um
.subckt rect_n5_w80_l0p3 RF OUT GND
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
XB2 P2 P2 O2 P2 sky130_fd_pr__nfet_01v8_lvt W=80 L=0.3 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625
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
XA3 O2 O2 P3 O2 sky130_fd_pr__nfet_01v8_lvt W=80 L=0.3 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625
XJA3 O2 OUT gwarn_tub area=97.8102 perim=40.49
XDA3 GND OUT study_deep area=147.189 perim=49.29
XB3 P3 P3 O3 P3 sky130_fd_pr__nfet_01v8_lvt W=80 L=0.3 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625
XJB3 P3 OUT gwarn_tub area=97.8102 perim=40.49
XDB3 GND OUT study_deep area=147.189 perim=49.29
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
XCS3_1 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_2 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_3 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_4 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_5 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_6 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_7 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_8 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_9 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_10 O3 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* stage 4
XA4 O3 O3 P4 O3 sky130_fd_pr__nfet_01v8_lvt W=80 L=0.3 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625
XJA4 O3 OUT gwarn_tub area=97.8102 perim=40.49
XDA4 GND OUT study_deep area=147.189 perim=49.29
XB4 P4 P4 O4 P4 sky130_fd_pr__nfet_01v8_lvt W=80 L=0.3 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625
XJB4 P4 OUT gwarn_tub area=97.8102 perim=40.49
XDB4 GND OUT study_deep area=147.189 perim=49.29
XCP4_1 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_2 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_3 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_4 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_5 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_6 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_7 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_8 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_9 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_10 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP4 P4 GND 35.8378f
XCS4_1 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_2 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_3 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_4 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_5 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_6 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_7 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_8 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_9 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_10 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* stage 5
XA5 O4 O4 P5 O4 sky130_fd_pr__nfet_01v8_lvt W=80 L=0.3 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625
XJA5 O4 OUT gwarn_tub area=97.8102 perim=40.49
XDA5 GND OUT study_deep area=147.189 perim=49.29
XB5 P5 P5 OUT P5 sky130_fd_pr__nfet_01v8_lvt W=80 L=0.3 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625
XJB5 P5 OUT gwarn_tub area=97.8102 perim=40.49
XDB5 GND OUT study_deep area=147.189 perim=49.29
XCP5_1 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_2 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_3 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_4 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_5 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_6 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_7 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_8 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_9 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_10 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP5 P5 GND 35.8378f
XCS5_1 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_2 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_3 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_4 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_5 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_6 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_7 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_8 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_9 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_10 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
.ends rect_n5_w80_l0p3
