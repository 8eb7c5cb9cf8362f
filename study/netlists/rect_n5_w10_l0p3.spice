* written by study/netlists.py from gwarn's geometry; edit the script, not this file
* 5 stages of nfet_01v8_lvt W 10 um L 0.3 um in 2 fingers; pump and storage arrays of 4 units of 12 um by 12 um
.subckt rect_n5_w10_l0p3 RF OUT GND
* stage 1
XA1 GND GND P1 GND sky130_fd_pr__nfet_01v8_lvt W=10 L=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XJA1 GND OUT gwarn_tub area=32.0193 perim=23.97
XDA1 GND OUT study_deep area=63.2263 perim=32.77
XB1 P1 P1 O1 P1 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XJB1 P1 OUT gwarn_tub area=32.0193 perim=23.97
XDB1 GND OUT study_deep area=63.2263 perim=32.77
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
XA2 O1 O1 P2 O1 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XJA2 O1 OUT gwarn_tub area=32.0193 perim=23.97
XDA2 GND OUT study_deep area=63.2263 perim=32.77
XB2 P2 P2 O2 P2 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XJB2 P2 OUT gwarn_tub area=32.0193 perim=23.97
XDB2 GND OUT study_deep area=63.2263 perim=32.77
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
XA3 O2 O2 P3 O2 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XJA3 O2 OUT gwarn_tub area=32.0193 perim=23.97
XDA3 GND OUT study_deep area=63.2263 perim=32.77
XB3 P3 P3 O3 P3 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XJB3 P3 OUT gwarn_tub area=32.0193 perim=23.97
XDB3 GND OUT study_deep area=63.2263 perim=32.77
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
XA4 O3 O3 P4 O3 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XJA4 O3 OUT gwarn_tub area=32.0193 perim=23.97
XDA4 GND OUT study_deep area=63.2263 perim=32.77
XB4 P4 P4 O4 P4 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XJB4 P4 OUT gwarn_tub area=32.0193 perim=23.97
XDB4 GND OUT study_deep area=63.2263 perim=32.77
XCP4_1 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_2 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_3 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP4_4 RF P4 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP4 P4 GND 16.5085f
XCS4_1 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_2 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_3 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS4_4 O4 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* stage 5
XA5 O4 O4 P5 O4 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XJA5 O4 OUT gwarn_tub area=32.0193 perim=23.97
XDA5 GND OUT study_deep area=63.2263 perim=32.77
XB5 P5 P5 OUT P5 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XJB5 P5 OUT gwarn_tub area=32.0193 perim=23.97
XDB5 GND OUT study_deep area=63.2263 perim=32.77
XCP5_1 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_2 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_3 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_4 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP5 P5 GND 16.5085f
XCS5_1 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_2 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_3 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_4 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
.ends rect_n5_w10_l0p3
