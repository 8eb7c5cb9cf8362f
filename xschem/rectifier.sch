v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed by xschem/rectifier.py from study/results/chosen.toml: edit the script, not this file.
2 stages of nfet_01v8_lvt W 40 um L 0.3 um in 8 fingers.} 0 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -600 0 0 {name=p1 lab=RF}
C {devices/opin.sym} 0 -570 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 0 -540 0 1 {name=p3 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -400 0 0 {name=A1
W=40
L=0.3
nf=8
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l2 lab=GND}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l3 lab=GND}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l4 lab=P1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=B1
W=40
L=0.3
nf=8
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l5 lab=P1}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l6 lab=P1}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l7 lab=P1}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l8 lab=O1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -400 0 0 {name=CP1
W=12
L=12
MF=6
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 550 -430 0 0 {name=l9 lab=RF}
C {devices/lab_pin.sym} 550 -370 0 0 {name=l10 lab=P1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -200 0 0 {name=CS1
W=12
L=12
MF=6
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 550 -230 0 0 {name=l11 lab=O1}
C {devices/lab_pin.sym} 550 -170 0 0 {name=l12 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -400 0 0 {name=A2
W=40
L=0.3
nf=8
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l13 lab=O1}
C {devices/lab_pin.sym} 780 -400 0 1 {name=l14 lab=O1}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l15 lab=O1}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l16 lab=P2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=B2
W=40
L=0.3
nf=8
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l17 lab=P2}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l18 lab=P2}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l19 lab=P2}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l20 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -400 0 0 {name=CP2
W=12
L=12
MF=6
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 950 -430 0 0 {name=l21 lab=RF}
C {devices/lab_pin.sym} 950 -370 0 0 {name=l22 lab=P2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -200 0 0 {name=CS2
W=12
L=12
MF=6
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 950 -230 0 0 {name=l23 lab=OUT}
C {devices/lab_pin.sym} 950 -170 0 0 {name=l24 lab=GND}
T {auxiliary stage: the deep n-wells of B2, AX and BX are on AUX.
No device terminal is drawn on a deep n-well, because Magic extracts none there.} 1200 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=AX
W=5
L=0.3
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 1180 -400 0 1 {name=l26 lab=OUT}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l28 lab=PX}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=BX
W=5
L=0.3
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l29 lab=PX}
C {devices/lab_pin.sym} 1180 -200 0 1 {name=l30 lab=PX}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l31 lab=PX}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l32 lab=AUX}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 -400 0 0 {name=CPX
W=12
L=12
MF=2
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1350 -430 0 0 {name=l33 lab=RF}
C {devices/lab_pin.sym} 1350 -370 0 0 {name=l34 lab=PX}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 -200 0 0 {name=CSX
W=12
L=12
MF=2
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1350 -230 0 0 {name=l35 lab=AUX}
C {devices/lab_pin.sym} 1350 -170 0 0 {name=l36 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -200 0 0 {name=CO
W=12
L=12
MF=14
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=l38 lab=GND}
