v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed by xschem/comparator.py: edit the script, not this file.} 0 -1400 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -1300 0 0 {name=p1 lab=OUT}
C {devices/iopin.sym} 0 -1270 0 1 {name=p2 lab=GND}
C {devices/ipin.sym} 0 -1240 0 0 {name=p3 lab=ENV}
C {devices/ipin.sym} 0 -1210 0 0 {name=p4 lab=REF}
C {devices/opin.sym} 0 -1180 0 0 {name=p5 lab=DATA}
C {devices/ipin.sym} 0 -1150 0 0 {name=p6 lab=ICOMP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -1100 0 0 {name=MD1
W=0.5
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -1130 0 0 {name=l1 lab=OUT}
C {devices/lab_pin.sym} 180 -1100 0 1 {name=l2 lab=ICOMP}
C {devices/lab_pin.sym} 220 -1100 0 0 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 220 -1070 0 0 {name=l4 lab=ICOMP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -1100 0 0 {name=MD2
W=0.5
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -1130 0 0 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 380 -1100 0 1 {name=l6 lab=ICOMP}
C {devices/lab_pin.sym} 420 -1100 0 0 {name=l7 lab=OUT}
C {devices/lab_pin.sym} 420 -1070 0 0 {name=l8 lab=ICOMP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1100 0 0 {name=MT1
W=0.5
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1130 0 0 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 580 -1100 0 1 {name=l10 lab=ICOMP}
C {devices/lab_pin.sym} 620 -1100 0 0 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 620 -1070 0 0 {name=l12 lab=T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -1100 0 0 {name=MT2
W=0.5
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1130 0 0 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 780 -1100 0 1 {name=l14 lab=ICOMP}
C {devices/lab_pin.sym} 820 -1100 0 0 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 820 -1070 0 0 {name=l16 lab=T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1100 0 0 {name=MT3
W=0.5
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -1130 0 0 {name=l17 lab=OUT}
C {devices/lab_pin.sym} 980 -1100 0 1 {name=l18 lab=ICOMP}
C {devices/lab_pin.sym} 1020 -1100 0 0 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 1020 -1070 0 0 {name=l20 lab=T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -1100 0 0 {name=MT4
W=0.5
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -1130 0 0 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 1180 -1100 0 1 {name=l22 lab=ICOMP}
C {devices/lab_pin.sym} 1220 -1100 0 0 {name=l23 lab=OUT}
C {devices/lab_pin.sym} 1220 -1070 0 0 {name=l24 lab=T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1100 0 0 {name=MT5
W=0.5
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -1130 0 0 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 1380 -1100 0 1 {name=l26 lab=ICOMP}
C {devices/lab_pin.sym} 1420 -1100 0 0 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 1420 -1070 0 0 {name=l28 lab=T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -1100 0 0 {name=MT6
W=0.5
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -1130 0 0 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 1580 -1100 0 1 {name=l30 lab=ICOMP}
C {devices/lab_pin.sym} 1620 -1100 0 0 {name=l31 lab=OUT}
C {devices/lab_pin.sym} 1620 -1070 0 0 {name=l32 lab=T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -1100 0 0 {name=MT7
W=0.5
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1130 0 0 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 1780 -1100 0 1 {name=l34 lab=ICOMP}
C {devices/lab_pin.sym} 1820 -1100 0 0 {name=l35 lab=OUT}
C {devices/lab_pin.sym} 1820 -1070 0 0 {name=l36 lab=T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -1100 0 0 {name=MT8
W=0.5
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -1130 0 0 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 1980 -1100 0 1 {name=l38 lab=ICOMP}
C {devices/lab_pin.sym} 2020 -1100 0 0 {name=l39 lab=OUT}
C {devices/lab_pin.sym} 2020 -1070 0 0 {name=l40 lab=T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -1100 0 0 {name=MT9
W=0.5
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -1130 0 0 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 2180 -1100 0 1 {name=l42 lab=ICOMP}
C {devices/lab_pin.sym} 2220 -1100 0 0 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 2220 -1070 0 0 {name=l44 lab=T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -1100 0 0 {name=MT10
W=0.5
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -1130 0 0 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 2380 -1100 0 1 {name=l46 lab=ICOMP}
C {devices/lab_pin.sym} 2420 -1100 0 0 {name=l47 lab=OUT}
C {devices/lab_pin.sym} 2420 -1070 0 0 {name=l48 lab=T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -1100 0 0 {name=MT11
W=0.5
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -1130 0 0 {name=l49 lab=OUT}
C {devices/lab_pin.sym} 2580 -1100 0 1 {name=l50 lab=ICOMP}
C {devices/lab_pin.sym} 2620 -1100 0 0 {name=l51 lab=OUT}
C {devices/lab_pin.sym} 2620 -1070 0 0 {name=l52 lab=T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -1100 0 0 {name=MT12
W=0.5
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -1130 0 0 {name=l53 lab=OUT}
C {devices/lab_pin.sym} 2780 -1100 0 1 {name=l54 lab=ICOMP}
C {devices/lab_pin.sym} 2820 -1100 0 0 {name=l55 lab=OUT}
C {devices/lab_pin.sym} 2820 -1070 0 0 {name=l56 lab=T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -900 0 0 {name=M61
W=1.5
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -930 0 0 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 180 -900 0 1 {name=l58 lab=ICOMP}
C {devices/lab_pin.sym} 220 -900 0 0 {name=l59 lab=OUT}
C {devices/lab_pin.sym} 220 -870 0 0 {name=l60 lab=O1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -900 0 0 {name=M62
W=1.5
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -930 0 0 {name=l61 lab=OUT}
C {devices/lab_pin.sym} 380 -900 0 1 {name=l62 lab=ICOMP}
C {devices/lab_pin.sym} 420 -900 0 0 {name=l63 lab=OUT}
C {devices/lab_pin.sym} 420 -870 0 0 {name=l64 lab=O1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -700 0 0 {name=M11
W=4
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -730 0 0 {name=l65 lab=T}
C {devices/lab_pin.sym} 180 -700 0 1 {name=l66 lab=ENV}
C {devices/lab_pin.sym} 220 -700 0 0 {name=l67 lab=OUT}
C {devices/lab_pin.sym} 220 -670 0 0 {name=l68 lab=A}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -700 0 0 {name=M12
W=4
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -730 0 0 {name=l69 lab=T}
C {devices/lab_pin.sym} 380 -700 0 1 {name=l70 lab=ENV}
C {devices/lab_pin.sym} 420 -700 0 0 {name=l71 lab=OUT}
C {devices/lab_pin.sym} 420 -670 0 0 {name=l72 lab=A}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -700 0 0 {name=M13
W=4
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -730 0 0 {name=l73 lab=T}
C {devices/lab_pin.sym} 580 -700 0 1 {name=l74 lab=ENV}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l75 lab=OUT}
C {devices/lab_pin.sym} 620 -670 0 0 {name=l76 lab=A}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -700 0 0 {name=M14
W=4
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -730 0 0 {name=l77 lab=T}
C {devices/lab_pin.sym} 780 -700 0 1 {name=l78 lab=ENV}
C {devices/lab_pin.sym} 820 -700 0 0 {name=l79 lab=OUT}
C {devices/lab_pin.sym} 820 -670 0 0 {name=l80 lab=A}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -700 0 0 {name=M21
W=4
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -730 0 0 {name=l81 lab=T}
C {devices/lab_pin.sym} 980 -700 0 1 {name=l82 lab=REF}
C {devices/lab_pin.sym} 1020 -700 0 0 {name=l83 lab=OUT}
C {devices/lab_pin.sym} 1020 -670 0 0 {name=l84 lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -700 0 0 {name=M22
W=4
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -730 0 0 {name=l85 lab=T}
C {devices/lab_pin.sym} 1180 -700 0 1 {name=l86 lab=REF}
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l87 lab=OUT}
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l88 lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -700 0 0 {name=M23
W=4
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -730 0 0 {name=l89 lab=T}
C {devices/lab_pin.sym} 1380 -700 0 1 {name=l90 lab=REF}
C {devices/lab_pin.sym} 1420 -700 0 0 {name=l91 lab=OUT}
C {devices/lab_pin.sym} 1420 -670 0 0 {name=l92 lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -700 0 0 {name=M24
W=4
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -730 0 0 {name=l93 lab=T}
C {devices/lab_pin.sym} 1580 -700 0 1 {name=l94 lab=REF}
C {devices/lab_pin.sym} 1620 -700 0 0 {name=l95 lab=OUT}
C {devices/lab_pin.sym} 1620 -670 0 0 {name=l96 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=M31
W=3
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l97 lab=A}
C {devices/lab_pin.sym} 180 -500 0 1 {name=l98 lab=A}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l99 lab=GND}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l100 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=M32
W=3
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l101 lab=A}
C {devices/lab_pin.sym} 380 -500 0 1 {name=l102 lab=A}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l103 lab=GND}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l104 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=M33
W=3
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l105 lab=A}
C {devices/lab_pin.sym} 580 -500 0 1 {name=l106 lab=A}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l107 lab=GND}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l108 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=M34
W=3
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -530 0 0 {name=l109 lab=A}
C {devices/lab_pin.sym} 780 -500 0 1 {name=l110 lab=A}
C {devices/lab_pin.sym} 820 -500 0 0 {name=l111 lab=GND}
C {devices/lab_pin.sym} 820 -470 0 0 {name=l112 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=M41
W=3
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l113 lab=B}
C {devices/lab_pin.sym} 980 -500 0 1 {name=l114 lab=A}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l115 lab=GND}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l116 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=M42
W=3
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l117 lab=B}
C {devices/lab_pin.sym} 1180 -500 0 1 {name=l118 lab=A}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l119 lab=GND}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l120 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=M43
W=3
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l121 lab=B}
C {devices/lab_pin.sym} 1380 -500 0 1 {name=l122 lab=A}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=l123 lab=GND}
C {devices/lab_pin.sym} 1420 -470 0 0 {name=l124 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=M44
W=3
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -530 0 0 {name=l125 lab=B}
C {devices/lab_pin.sym} 1580 -500 0 1 {name=l126 lab=A}
C {devices/lab_pin.sym} 1620 -500 0 0 {name=l127 lab=GND}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l128 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=M3X1
W=3
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -530 0 0 {name=l129 lab=A}
C {devices/lab_pin.sym} 1780 -500 0 1 {name=l130 lab=A}
C {devices/lab_pin.sym} 1820 -500 0 0 {name=l131 lab=GND}
C {devices/lab_pin.sym} 1820 -470 0 0 {name=l132 lab=A3}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -500 0 0 {name=M3X2
W=3
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -530 0 0 {name=l133 lab=A}
C {devices/lab_pin.sym} 1980 -500 0 1 {name=l134 lab=A}
C {devices/lab_pin.sym} 2020 -500 0 0 {name=l135 lab=GND}
C {devices/lab_pin.sym} 2020 -470 0 0 {name=l136 lab=A3}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -500 0 0 {name=M4X1
W=3
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -530 0 0 {name=l137 lab=B}
C {devices/lab_pin.sym} 2180 -500 0 1 {name=l138 lab=A}
C {devices/lab_pin.sym} 2220 -500 0 0 {name=l139 lab=GND}
C {devices/lab_pin.sym} 2220 -470 0 0 {name=l140 lab=B4}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -500 0 0 {name=M4X2
W=3
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -530 0 0 {name=l141 lab=B}
C {devices/lab_pin.sym} 2380 -500 0 1 {name=l142 lab=A}
C {devices/lab_pin.sym} 2420 -500 0 0 {name=l143 lab=GND}
C {devices/lab_pin.sym} 2420 -470 0 0 {name=l144 lab=B4}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=S31
W=0.5
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l145 lab=A3}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l146 lab=DATA}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l147 lab=GND}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l148 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=S32
W=0.5
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l149 lab=A3}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l150 lab=DATA}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l151 lab=GND}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l152 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=S41
W=0.5
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l153 lab=B4}
C {devices/lab_pin.sym} 580 -300 0 1 {name=l154 lab=O1}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l155 lab=GND}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l156 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=S42
W=0.5
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l157 lab=B4}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l158 lab=O1}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l159 lab=GND}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l160 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=M51
W=0.5
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l161 lab=O1}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l162 lab=B}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l163 lab=GND}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l164 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=M52
W=0.5
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l165 lab=O1}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l166 lab=B}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l167 lab=GND}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l168 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MIN1
W=0.5
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 70 0 0 {name=l169 lab=DATA}
C {devices/lab_pin.sym} 180 100 0 1 {name=l170 lab=O1}
C {devices/lab_pin.sym} 220 100 0 0 {name=l171 lab=GND}
C {devices/lab_pin.sym} 220 130 0 0 {name=l172 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MIN2
W=0.5
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 70 0 0 {name=l173 lab=DATA}
C {devices/lab_pin.sym} 380 100 0 1 {name=l174 lab=O1}
C {devices/lab_pin.sym} 420 100 0 0 {name=l175 lab=GND}
C {devices/lab_pin.sym} 420 130 0 0 {name=l176 lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MIP1
W=0.5
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 270 0 0 {name=l177 lab=OUT}
C {devices/lab_pin.sym} 180 300 0 1 {name=l178 lab=O1}
C {devices/lab_pin.sym} 220 300 0 0 {name=l179 lab=OUT}
C {devices/lab_pin.sym} 220 330 0 0 {name=l180 lab=DATA}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MIP2
W=0.5
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 270 0 0 {name=l181 lab=OUT}
C {devices/lab_pin.sym} 380 300 0 1 {name=l182 lab=O1}
C {devices/lab_pin.sym} 420 300 0 0 {name=l183 lab=OUT}
C {devices/lab_pin.sym} 420 330 0 0 {name=l184 lab=DATA}
