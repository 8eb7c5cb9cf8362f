* written by study/netlists.py from gwarn's geometry; edit the script, not this file
* 3 stages of nfet_01v8_lvt W 20 um L 0.3 um in 4 fingers; pump and storage arrays of 4 units of 12 um by 12 um
.subckt rect_n3_w20_l0p3 RF OUT GND
* stage 1
XA1 GND GND P1 GND sky130_fd_pr__nfet_01v8_lvt W=20 L=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
XJA1 GND OUT gwarn_tub area=41.418 perim=26.33
XDA1 GND OUT study_deep area=75.221 perim=35.13
XB1 P1 P1 O1 P1 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
XJB1 P1 OUT gwarn_tub area=41.418 perim=26.33
XDB1 GND OUT study_deep area=75.221 perim=35.13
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
XA2 O1 O1 P2 O1 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
XJA2 O1 OUT gwarn_tub area=41.418 perim=26.33
XDA2 GND OUT study_deep area=75.221 perim=35.13
XB2 P2 P2 O2 P2 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
XJB2 P2 OUT gwarn_tub area=41.418 perim=26.33
XDB2 GND OUT study_deep area=75.221 perim=35.13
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
XA3 O2 O2 P3 O2 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
XJA3 O2 OUT gwarn_tub area=41.418 perim=26.33
XDA3 GND OUT study_deep area=75.221 perim=35.13
XB3 P3 P3 OUT P3 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
XJB3 P3 OUT gwarn_tub area=41.418 perim=26.33
XDB3 GND OUT study_deep area=75.221 perim=35.13
XCP3_1 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_2 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_3 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP3_4 RF P3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP3 P3 GND 16.5085f
XCS3_1 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_2 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_3 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS3_4 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
.ends rect_n3_w20_l0p3
