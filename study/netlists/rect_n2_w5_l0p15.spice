* written by study/netlists.py from gwarn's geometry; edit the script, not this file
* 2 stages of nfet_01v8_lvt W 5 um L 0.15 um in 1 fingers; pump and storage arrays of 2 units of 12 um by 12 um
.subckt rect_n2_w5_l0p15 RF OUT GND
* stage 1
XA1 GND GND P1 GND sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
XJA1 GND OUT gwarn_tub area=26.1252 perim=22.49
XDA1 GND OUT study_deep area=55.7042 perim=31.29
XB1 P1 P1 O1 P1 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
XJB1 P1 OUT gwarn_tub area=26.1252 perim=22.49
XDB1 GND OUT study_deep area=55.7042 perim=31.29
XCP1_1 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_2 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP1 P1 GND 10.0654f
XCS1_1 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_2 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* stage 2
XA2 O1 O1 P2 O1 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
XJA2 O1 OUT gwarn_tub area=26.1252 perim=22.49
XDA2 GND OUT study_deep area=55.7042 perim=31.29
XB2 P2 P2 OUT P2 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
XJB2 P2 OUT gwarn_tub area=26.1252 perim=22.49
XDB2 GND OUT study_deep area=55.7042 perim=31.29
XCP2_1 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_2 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP2 P2 GND 10.0654f
XCS2_1 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_2 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
.ends rect_n2_w5_l0p15
