* written by study/netlists.py from gwarn's geometry; edit the script, not this file
* 2 stages of nfet_01v8_lvt W 10 um L 0.3 um in 2 fingers; pump and storage arrays of 4 units of 12 um by 12 um
.subckt rect_n2_w10_l0p3 RF OUT GND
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
XB2 P2 P2 OUT P2 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XJB2 P2 OUT gwarn_tub area=32.0193 perim=23.97
XDB2 GND OUT study_deep area=63.2263 perim=32.77
XCP2_1 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_2 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_3 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_4 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP2 P2 GND 16.5085f
XCS2_1 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_2 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_3 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_4 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
.ends rect_n2_w10_l0p3
