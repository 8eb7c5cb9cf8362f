v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed by xschem/reference.py: edit the script, not this file.} 0 -1400 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -1300 0 0 {name=p1 lab=OUT}
C {devices/iopin.sym} 0 -1270 0 1 {name=p2 lab=GND}
C {devices/opin.sym} 0 -1240 0 0 {name=p3 lab=IBLEED}
C {devices/opin.sym} 0 -1210 0 0 {name=p4 lab=IPEAK}
C {devices/opin.sym} 0 -1180 0 0 {name=p5 lab=ICLAMP}
C {devices/opin.sym} 0 -1150 0 0 {name=p6 lab=IVALLEY}
C {devices/opin.sym} 0 -1120 0 0 {name=p7 lab=ICOMP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -1100 0 0 {name=MP11
W=2
L=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -1130 0 0 {name=l1 lab=OUT}
C {devices/lab_pin.sym} 180 -1100 0 1 {name=l2 lab=PB}
C {devices/lab_pin.sym} 220 -1100 0 0 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 220 -1070 0 0 {name=l4 lab=PB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -1100 0 0 {name=MP12
W=2
L=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -1130 0 0 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 380 -1100 0 1 {name=l6 lab=PB}
C {devices/lab_pin.sym} 420 -1100 0 0 {name=l7 lab=OUT}
C {devices/lab_pin.sym} 420 -1070 0 0 {name=l8 lab=PB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1100 0 0 {name=MP21
W=2
L=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1130 0 0 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 580 -1100 0 1 {name=l10 lab=PB}
C {devices/lab_pin.sym} 620 -1100 0 0 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 620 -1070 0 0 {name=l12 lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -1100 0 0 {name=MP22
W=2
L=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1130 0 0 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 780 -1100 0 1 {name=l14 lab=PB}
C {devices/lab_pin.sym} 820 -1100 0 0 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 820 -1070 0 0 {name=l16 lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1100 0 0 {name=MP31
W=2
L=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -1130 0 0 {name=l17 lab=OUT}
C {devices/lab_pin.sym} 980 -1100 0 1 {name=l18 lab=PB}
C {devices/lab_pin.sym} 1020 -1100 0 0 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 1020 -1070 0 0 {name=l20 lab=Y}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -1100 0 0 {name=MP32
W=2
L=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -1130 0 0 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 1180 -1100 0 1 {name=l22 lab=PB}
C {devices/lab_pin.sym} 1220 -1100 0 0 {name=l23 lab=OUT}
C {devices/lab_pin.sym} 1220 -1070 0 0 {name=l24 lab=Y}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -900 0 0 {name=MP41
W=0.5
L=6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -930 0 0 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 180 -900 0 1 {name=l26 lab=PS}
C {devices/lab_pin.sym} 220 -900 0 0 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 220 -870 0 0 {name=l28 lab=PS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -900 0 0 {name=MP42
W=0.5
L=6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -930 0 0 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 380 -900 0 1 {name=l30 lab=PS}
C {devices/lab_pin.sym} 420 -900 0 0 {name=l31 lab=OUT}
C {devices/lab_pin.sym} 420 -870 0 0 {name=l32 lab=PS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -900 0 0 {name=MP51
W=0.5
L=6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -930 0 0 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 580 -900 0 1 {name=l34 lab=PS}
C {devices/lab_pin.sym} 620 -900 0 0 {name=l35 lab=OUT}
C {devices/lab_pin.sym} 620 -870 0 0 {name=l36 lab=IVALLEY}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -900 0 0 {name=MP52
W=0.5
L=6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -930 0 0 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 780 -900 0 1 {name=l38 lab=PS}
C {devices/lab_pin.sym} 820 -900 0 0 {name=l39 lab=OUT}
C {devices/lab_pin.sym} 820 -870 0 0 {name=l40 lab=IVALLEY}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -900 0 0 {name=MP53
W=0.5
L=6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -930 0 0 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 980 -900 0 1 {name=l42 lab=PS}
C {devices/lab_pin.sym} 1020 -900 0 0 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 1020 -870 0 0 {name=l44 lab=IVALLEY}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -900 0 0 {name=MP54
W=0.5
L=6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -930 0 0 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 1180 -900 0 1 {name=l46 lab=PS}
C {devices/lab_pin.sym} 1220 -900 0 0 {name=l47 lab=OUT}
C {devices/lab_pin.sym} 1220 -870 0 0 {name=l48 lab=IVALLEY}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -700 0 0 {name=MN11
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -730 0 0 {name=l49 lab=G}
C {devices/lab_pin.sym} 180 -700 0 1 {name=l50 lab=G}
C {devices/lab_pin.sym} 220 -700 0 0 {name=l51 lab=GND}
C {devices/lab_pin.sym} 220 -670 0 0 {name=l52 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -700 0 0 {name=MN12
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -730 0 0 {name=l53 lab=G}
C {devices/lab_pin.sym} 380 -700 0 1 {name=l54 lab=G}
C {devices/lab_pin.sym} 420 -700 0 0 {name=l55 lab=GND}
C {devices/lab_pin.sym} 420 -670 0 0 {name=l56 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -700 0 0 {name=MN31
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -730 0 0 {name=l57 lab=PS}
C {devices/lab_pin.sym} 580 -700 0 1 {name=l58 lab=G}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l59 lab=GND}
C {devices/lab_pin.sym} 620 -670 0 0 {name=l60 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -700 0 0 {name=MN32
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -730 0 0 {name=l61 lab=PS}
C {devices/lab_pin.sym} 780 -700 0 1 {name=l62 lab=G}
C {devices/lab_pin.sym} 820 -700 0 0 {name=l63 lab=GND}
C {devices/lab_pin.sym} 820 -670 0 0 {name=l64 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -700 0 0 {name=MN51
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -730 0 0 {name=l65 lab=IBLEED}
C {devices/lab_pin.sym} 980 -700 0 1 {name=l66 lab=G}
C {devices/lab_pin.sym} 1020 -700 0 0 {name=l67 lab=GND}
C {devices/lab_pin.sym} 1020 -670 0 0 {name=l68 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -700 0 0 {name=MN52
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -730 0 0 {name=l69 lab=IBLEED}
C {devices/lab_pin.sym} 1180 -700 0 1 {name=l70 lab=G}
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l71 lab=GND}
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l72 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -700 0 0 {name=MN53
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -730 0 0 {name=l73 lab=IBLEED}
C {devices/lab_pin.sym} 1380 -700 0 1 {name=l74 lab=G}
C {devices/lab_pin.sym} 1420 -700 0 0 {name=l75 lab=GND}
C {devices/lab_pin.sym} 1420 -670 0 0 {name=l76 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -700 0 0 {name=MN54
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -730 0 0 {name=l77 lab=IBLEED}
C {devices/lab_pin.sym} 1580 -700 0 1 {name=l78 lab=G}
C {devices/lab_pin.sym} 1620 -700 0 0 {name=l79 lab=GND}
C {devices/lab_pin.sym} 1620 -670 0 0 {name=l80 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -700 0 0 {name=MN55
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -730 0 0 {name=l81 lab=IBLEED}
C {devices/lab_pin.sym} 1780 -700 0 1 {name=l82 lab=G}
C {devices/lab_pin.sym} 1820 -700 0 0 {name=l83 lab=GND}
C {devices/lab_pin.sym} 1820 -670 0 0 {name=l84 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -700 0 0 {name=MN56
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -730 0 0 {name=l85 lab=IBLEED}
C {devices/lab_pin.sym} 1980 -700 0 1 {name=l86 lab=G}
C {devices/lab_pin.sym} 2020 -700 0 0 {name=l87 lab=GND}
C {devices/lab_pin.sym} 2020 -670 0 0 {name=l88 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -700 0 0 {name=MN57
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -730 0 0 {name=l89 lab=IBLEED}
C {devices/lab_pin.sym} 2180 -700 0 1 {name=l90 lab=G}
C {devices/lab_pin.sym} 2220 -700 0 0 {name=l91 lab=GND}
C {devices/lab_pin.sym} 2220 -670 0 0 {name=l92 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -700 0 0 {name=MN58
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -730 0 0 {name=l93 lab=IBLEED}
C {devices/lab_pin.sym} 2380 -700 0 1 {name=l94 lab=G}
C {devices/lab_pin.sym} 2420 -700 0 0 {name=l95 lab=GND}
C {devices/lab_pin.sym} 2420 -670 0 0 {name=l96 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -700 0 0 {name=MN61
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -730 0 0 {name=l97 lab=IPEAK}
C {devices/lab_pin.sym} 2580 -700 0 1 {name=l98 lab=G}
C {devices/lab_pin.sym} 2620 -700 0 0 {name=l99 lab=GND}
C {devices/lab_pin.sym} 2620 -670 0 0 {name=l100 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -700 0 0 {name=MN62
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -730 0 0 {name=l101 lab=IPEAK}
C {devices/lab_pin.sym} 2780 -700 0 1 {name=l102 lab=G}
C {devices/lab_pin.sym} 2820 -700 0 0 {name=l103 lab=GND}
C {devices/lab_pin.sym} 2820 -670 0 0 {name=l104 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -700 0 0 {name=MN63
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -730 0 0 {name=l105 lab=IPEAK}
C {devices/lab_pin.sym} 2980 -700 0 1 {name=l106 lab=G}
C {devices/lab_pin.sym} 3020 -700 0 0 {name=l107 lab=GND}
C {devices/lab_pin.sym} 3020 -670 0 0 {name=l108 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 -700 0 0 {name=MN64
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -730 0 0 {name=l109 lab=IPEAK}
C {devices/lab_pin.sym} 3180 -700 0 1 {name=l110 lab=G}
C {devices/lab_pin.sym} 3220 -700 0 0 {name=l111 lab=GND}
C {devices/lab_pin.sym} 3220 -670 0 0 {name=l112 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 -700 0 0 {name=MN71
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 -730 0 0 {name=l113 lab=ICLAMP}
C {devices/lab_pin.sym} 3380 -700 0 1 {name=l114 lab=G}
C {devices/lab_pin.sym} 3420 -700 0 0 {name=l115 lab=GND}
C {devices/lab_pin.sym} 3420 -670 0 0 {name=l116 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -700 0 0 {name=MN72
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -730 0 0 {name=l117 lab=ICLAMP}
C {devices/lab_pin.sym} 3580 -700 0 1 {name=l118 lab=G}
C {devices/lab_pin.sym} 3620 -700 0 0 {name=l119 lab=GND}
C {devices/lab_pin.sym} 3620 -670 0 0 {name=l120 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 -700 0 0 {name=MN73
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -730 0 0 {name=l121 lab=ICLAMP}
C {devices/lab_pin.sym} 3780 -700 0 1 {name=l122 lab=G}
C {devices/lab_pin.sym} 3820 -700 0 0 {name=l123 lab=GND}
C {devices/lab_pin.sym} 3820 -670 0 0 {name=l124 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 -700 0 0 {name=MN74
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 -730 0 0 {name=l125 lab=ICLAMP}
C {devices/lab_pin.sym} 3980 -700 0 1 {name=l126 lab=G}
C {devices/lab_pin.sym} 4020 -700 0 0 {name=l127 lab=GND}
C {devices/lab_pin.sym} 4020 -670 0 0 {name=l128 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 -700 0 0 {name=MN81
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -730 0 0 {name=l129 lab=ICOMP}
C {devices/lab_pin.sym} 4180 -700 0 1 {name=l130 lab=G}
C {devices/lab_pin.sym} 4220 -700 0 0 {name=l131 lab=GND}
C {devices/lab_pin.sym} 4220 -670 0 0 {name=l132 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 -700 0 0 {name=MN82
W=3
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 -730 0 0 {name=l133 lab=ICOMP}
C {devices/lab_pin.sym} 4380 -700 0 1 {name=l134 lab=G}
C {devices/lab_pin.sym} 4420 -700 0 0 {name=l135 lab=GND}
C {devices/lab_pin.sym} 4420 -670 0 0 {name=l136 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -500 0 0 {name=MN21
W=6
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l137 lab=PB}
C {devices/lab_pin.sym} 180 -500 0 1 {name=l138 lab=G}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l139 lab=GND}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l140 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -500 0 0 {name=MN22
W=6
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l141 lab=PB}
C {devices/lab_pin.sym} 380 -500 0 1 {name=l142 lab=G}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l143 lab=GND}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l144 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -500 0 0 {name=MN23
W=6
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l145 lab=PB}
C {devices/lab_pin.sym} 580 -500 0 1 {name=l146 lab=G}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l147 lab=GND}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l148 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -500 0 0 {name=MN24
W=6
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -530 0 0 {name=l149 lab=PB}
C {devices/lab_pin.sym} 780 -500 0 1 {name=l150 lab=G}
C {devices/lab_pin.sym} 820 -500 0 0 {name=l151 lab=GND}
C {devices/lab_pin.sym} 820 -470 0 0 {name=l152 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -500 0 0 {name=MN25
W=6
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l153 lab=PB}
C {devices/lab_pin.sym} 980 -500 0 1 {name=l154 lab=G}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l155 lab=GND}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l156 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -500 0 0 {name=MN26
W=6
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l157 lab=PB}
C {devices/lab_pin.sym} 1180 -500 0 1 {name=l158 lab=G}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l159 lab=GND}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l160 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -500 0 0 {name=MN27
W=6
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l161 lab=PB}
C {devices/lab_pin.sym} 1380 -500 0 1 {name=l162 lab=G}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=l163 lab=GND}
C {devices/lab_pin.sym} 1420 -470 0 0 {name=l164 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -500 0 0 {name=MN28
W=6
L=6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -530 0 0 {name=l165 lab=PB}
C {devices/lab_pin.sym} 1580 -500 0 1 {name=l166 lab=G}
C {devices/lab_pin.sym} 1620 -500 0 0 {name=l167 lab=GND}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l168 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MC
W=4
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l169 lab=OUT}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l170 lab=ST}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l171 lab=OUT}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l172 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MK
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l173 lab=PB}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l174 lab=ST}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l175 lab=GND}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l176 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=MS
W=0.42
L=16
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l177 lab=ST}
C {devices/lab_pin.sym} 580 -300 0 1 {name=l178 lab=G}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l179 lab=GND}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l180 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=MA1
W=0.42
L=20
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l181 lab=Y}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l182 lab=Y}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l183 lab=GND}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l184 lab=Y1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MA2
W=0.42
L=20
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l185 lab=Y1}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l186 lab=Y}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l187 lab=GND}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l188 lab=Y2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=MA3
W=0.42
L=20
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l189 lab=Y2}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l190 lab=Y}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l191 lab=GND}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l192 lab=Y3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 0 0 {name=MA4
W=0.42
L=20
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l193 lab=Y3}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l194 lab=Y}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l195 lab=GND}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l196 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 50 0 0 {name=MB1
W=0.42
L=20
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 20 0 0 {name=l197 lab=X}
C {devices/lab_pin.sym} 180 50 0 1 {name=l198 lab=Y}
C {devices/lab_pin.sym} 220 50 0 0 {name=l199 lab=GND}
C {devices/lab_pin.sym} 220 80 0 0 {name=l200 lab=X1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 50 0 0 {name=MB2
W=0.42
L=20
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 20 0 0 {name=l201 lab=X1}
C {devices/lab_pin.sym} 380 50 0 1 {name=l202 lab=Y}
C {devices/lab_pin.sym} 420 50 0 0 {name=l203 lab=GND}
C {devices/lab_pin.sym} 420 80 0 0 {name=l204 lab=X2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 50 0 0 {name=MB3
W=0.42
L=20
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 20 0 0 {name=l205 lab=X2}
C {devices/lab_pin.sym} 580 50 0 1 {name=l206 lab=Y}
C {devices/lab_pin.sym} 620 50 0 0 {name=l207 lab=GND}
C {devices/lab_pin.sym} 620 80 0 0 {name=l208 lab=X3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 50 0 0 {name=MB4
W=0.42
L=20
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 20 0 0 {name=l209 lab=X3}
C {devices/lab_pin.sym} 780 50 0 1 {name=l210 lab=Y}
C {devices/lab_pin.sym} 820 50 0 0 {name=l211 lab=GND}
C {devices/lab_pin.sym} 820 80 0 0 {name=l212 lab=GND}
