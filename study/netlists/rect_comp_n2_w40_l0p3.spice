* written by study/netlists.py from gwarn's geometry; edit the script, not this file
* 2 stages of nfet_01v8_lvt, each gate 0.5 of a stage above its anode W 40 um L 0.3 um in 8 fingers; pump and storage arrays of 6 units of 12 um by 12 um
.subckt rect_comp_n2_w40_l0p3 RF OUT GND
* stage 1
XA1 GND GA1 P1 GND sky130_fd_pr__nfet_01v8_lvt W=40 L=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XRA1a GND GA1 GND sky130_fd_pr__res_xhigh_po_0p35 l=2700
XRA1b GA1 O1 GND sky130_fd_pr__res_xhigh_po_0p35 l=2700
XCGA1_1 GND GA1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA1_2 GND GA1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA1_3 GND GA1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA1_4 GND GA1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA1_5 GND GA1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA1_6 GND GA1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBGA1 GA1 GND 22.9516f
XJA1 GND OUT gwarn_tub area=60.2154 perim=31.05
XDA1 GND OUT study_deep area=99.2104 perim=39.85
XB1 P1 GB1 O1 P1 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XRB1a P1 GB1 GND sky130_fd_pr__res_xhigh_po_0p35 l=2700
XRB1b GB1 P2 GND sky130_fd_pr__res_xhigh_po_0p35 l=2700
XCGB1_1 P1 GB1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGB1_2 P1 GB1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGB1_3 P1 GB1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGB1_4 P1 GB1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGB1_5 P1 GB1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGB1_6 P1 GB1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBGB1 GB1 GND 22.9516f
XJB1 P1 OUT gwarn_tub area=60.2154 perim=31.05
XDB1 GND OUT study_deep area=99.2104 perim=39.85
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
XA2 O1 GA2 P2 O1 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XRA2a O1 GA2 GND sky130_fd_pr__res_xhigh_po_0p35 l=2700
XRA2b GA2 OUT GND sky130_fd_pr__res_xhigh_po_0p35 l=2700
XCGA2_1 O1 GA2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA2_2 O1 GA2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA2_3 O1 GA2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA2_4 O1 GA2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA2_5 O1 GA2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGA2_6 O1 GA2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBGA2 GA2 GND 22.9516f
XJA2 O1 OUT gwarn_tub area=60.2154 perim=31.05
XDA2 GND OUT study_deep area=99.2104 perim=39.85
XB2 P2 P2 OUT P2 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
XJB2 P2 OUT gwarn_tub area=60.2154 perim=31.05
XDB2 GND OUT study_deep area=99.2104 perim=39.85
XCP2_1 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_2 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_3 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_4 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_5 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCP2_6 RF P2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
CBP2 P2 GND 22.9516f
XCS2_1 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_2 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_3 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_4 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_5 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCS2_6 OUT GND sky130_fd_pr__cap_mim_m3_1 W=12 L=12
.ends rect_comp_n2_w40_l0p3
