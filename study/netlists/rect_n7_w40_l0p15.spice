* written by study/netlists.py from gwarn's geometry; edit the script, not this file
* 7 stages of nfet_01v8_lvt W 40 um L 0.15 um in 8 fingers; pump and storage arrays of 6 units of 12 um by 12 um
.subckt rect_n7_w40_l0p15 RF OUT GND
* stage 1
XA1 GND GND P1 GND sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XJA1 GND OUT gwarn_tub area=50.6574 perim=28.65
XDA1 GND OUT study_deep area=87.0124 perim=37.45
XB1 P1 P1 O1 P1 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XJB1 P1 OUT gwarn_tub area=50.6574 perim=28.65
XDB1 GND OUT study_deep area=87.0124 perim=37.45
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
XA2 O1 O1 P2 O1 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XJA2 O1 OUT gwarn_tub area=50.6574 perim=28.65
XDA2 GND OUT study_deep area=87.0124 perim=37.45
XB2 P2 P2 O2 P2 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XJB2 P2 OUT gwarn_tub area=50.6574 perim=28.65
XDB2 GND OUT study_deep area=87.0124 perim=37.45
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
XA3 O2 O2 P3 O2 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XJA3 O2 OUT gwarn_tub area=50.6574 perim=28.65
XDA3 GND OUT study_deep area=87.0124 perim=37.45
XB3 P3 P3 O3 P3 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XJB3 P3 OUT gwarn_tub area=50.6574 perim=28.65
XDB3 GND OUT study_deep area=87.0124 perim=37.45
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
XA4 O3 O3 P4 O3 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XJA4 O3 OUT gwarn_tub area=50.6574 perim=28.65
XDA4 GND OUT study_deep area=87.0124 perim=37.45
XB4 P4 P4 O4 P4 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XJB4 P4 OUT gwarn_tub area=50.6574 perim=28.65
XDB4 GND OUT study_deep area=87.0124 perim=37.45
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
XA5 O4 O4 P5 O4 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XJA5 O4 OUT gwarn_tub area=50.6574 perim=28.65
XDA5 GND OUT study_deep area=87.0124 perim=37.45
XB5 P5 P5 O5 P5 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XJB5 P5 OUT gwarn_tub area=50.6574 perim=28.65
XDB5 GND OUT study_deep area=87.0124 perim=37.45
XCP5_1 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_2 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_3 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_4 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_5 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP5_6 RF P5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP5 P5 GND 22.9516f
XCS5_1 O5 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_2 O5 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_3 O5 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_4 O5 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_5 O5 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS5_6 O5 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* stage 6
XA6 O5 O5 P6 O5 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XJA6 O5 OUT gwarn_tub area=50.6574 perim=28.65
XDA6 GND OUT study_deep area=87.0124 perim=37.45
XB6 P6 P6 O6 P6 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XJB6 P6 OUT gwarn_tub area=50.6574 perim=28.65
XDB6 GND OUT study_deep area=87.0124 perim=37.45
XCP6_1 RF P6 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP6_2 RF P6 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP6_3 RF P6 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP6_4 RF P6 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP6_5 RF P6 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP6_6 RF P6 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP6 P6 GND 22.9516f
XCS6_1 O6 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS6_2 O6 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS6_3 O6 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS6_4 O6 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS6_5 O6 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS6_6 O6 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* stage 7
XA7 O6 O6 P7 O6 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XJA7 O6 OUT gwarn_tub area=50.6574 perim=28.65
XDA7 GND OUT study_deep area=87.0124 perim=37.45
XB7 P7 P7 OUT P7 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XJB7 P7 OUT gwarn_tub area=50.6574 perim=28.65
XDB7 GND OUT study_deep area=87.0124 perim=37.45
XCP7_1 RF P7 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP7_2 RF P7 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP7_3 RF P7 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP7_4 RF P7 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP7_5 RF P7 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP7_6 RF P7 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP7 P7 GND 22.9516f
XCS7_1 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS7_2 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS7_3 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS7_4 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS7_5 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS7_6 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
.ends rect_n7_w40_l0p15
