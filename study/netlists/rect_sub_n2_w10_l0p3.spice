* written by study/netlists.py from gwarn's geometry; edit the script, not this file
* 2 stages of nfet_01v8_lvt with its body on the substrate W 10 um L 0.3 um in 2 fingers; pump and storage arrays of 2 units of 12 um by 12 um
.subckt rect_sub_n2_w10_l0p3 RF OUT GND
* stage 1
XA1 GND GND P1 SA1 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
VBA1 SA1 GND 0
XB1 P1 P1 O1 SB1 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
VBB1 SB1 GND 0
XCP1_1 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP1_2 RF P1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP1 P1 GND 10.0654f
XCS1_1 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS1_2 O1 GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* stage 2
XA2 O1 O1 P2 SA2 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
VBA2 SA2 GND 0
XB2 P2 P2 OUT SB2 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
VBB2 SB2 GND 0
XCP2_1 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_2 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP2 P2 GND 10.0654f
XCS2_1 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_2 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
.ends rect_sub_n2_w10_l0p3
