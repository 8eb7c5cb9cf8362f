* written by study/netlists.py from gwarn's geometry; edit the script, not this file
* 3 stages of nfet_01v8_lvt, each gate 0.5 of a stage above its anode W 20 um L 0.3 um in 4 fingers; pump and storage arrays of 4 units of 12 um by 12 um
.subckt rect_comp_n3_w20_l0p3 RF OUT GND
* stage 1
XA1 GND GA1 P1 GND sky130_fd_pr__nfet_01v8_lvt W=20 L=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
XRA1a GND GA1 GND sky130_fd_pr__res_xhigh_po_0p35 l=2700
XRA1b GA1 O1 GND sky130_fd_pr__res_xhigh_po_0p35 l=2700
XCGA1_1 GND GA1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA1_2 GND GA1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA1_3 GND GA1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA1_4 GND GA1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBGA1 GA1 GND 16.5085f
XJA1 GND OUT gwarn_tub area=41.418 perim=26.33
XDA1 GND OUT study_deep area=75.221 perim=35.13
XB1 P1 GB1 O1 P1 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
XRB1a P1 GB1 GND sky130_fd_pr__res_xhigh_po_0p35 l=2700
XRB1b GB1 P2 GND sky130_fd_pr__res_xhigh_po_0p35 l=2700
XCGB1_1 P1 GB1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGB1_2 P1 GB1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGB1_3 P1 GB1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGB1_4 P1 GB1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBGB1 GB1 GND 16.5085f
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
XA2 O1 GA2 P2 O1 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
XRA2a O1 GA2 GND sky130_fd_pr__res_xhigh_po_0p35 l=2700
XRA2b GA2 O2 GND sky130_fd_pr__res_xhigh_po_0p35 l=2700
XCGA2_1 O1 GA2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA2_2 O1 GA2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA2_3 O1 GA2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA2_4 O1 GA2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBGA2 GA2 GND 16.5085f
XJA2 O1 OUT gwarn_tub area=41.418 perim=26.33
XDA2 GND OUT study_deep area=75.221 perim=35.13
XB2 P2 GB2 O2 P2 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
XRB2a P2 GB2 GND sky130_fd_pr__res_xhigh_po_0p35 l=2700
XRB2b GB2 P3 GND sky130_fd_pr__res_xhigh_po_0p35 l=2700
XCGB2_1 P2 GB2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGB2_2 P2 GB2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGB2_3 P2 GB2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGB2_4 P2 GB2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBGB2 GB2 GND 16.5085f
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
XA3 O2 GA3 P3 O2 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
XRA3a O2 GA3 GND sky130_fd_pr__res_xhigh_po_0p35 l=2700
XRA3b GA3 OUT GND sky130_fd_pr__res_xhigh_po_0p35 l=2700
XCGA3_1 O2 GA3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA3_2 O2 GA3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA3_3 O2 GA3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA3_4 O2 GA3 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBGA3 GA3 GND 16.5085f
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
.ends rect_comp_n3_w20_l0p3
