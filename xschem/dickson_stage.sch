v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ISO is the deep n-well of D1 and D2. No device terminal is drawn on it,
because Magic extracts no device there.} 100 -40 0 0 0.25 0.25 {}
N 380 -400 380 -450 {lab=IN}
N 380 -450 420 -450 {lab=IN}
N 420 -450 460 -450 {lab=IN}
N 420 -430 420 -450 {lab=IN}
N 460 -450 460 -400 {lab=IN}
N 460 -400 420 -400 {lab=IN}
N 420 -450 420 -480 {lab=IN}
N 420 -370 420 -300 {lab=P}
N 380 -250 380 -300 {lab=P}
N 380 -300 420 -300 {lab=P}
N 420 -300 460 -300 {lab=P}
N 460 -300 460 -250 {lab=P}
N 460 -250 420 -250 {lab=P}
N 420 -280 420 -300 {lab=P}
N 250 -330 250 -300 {lab=P}
N 250 -300 380 -300 {lab=P}
N 250 -390 250 -420 {lab=RF}
N 420 -220 420 -180 {lab=OUT}
N 420 -180 560 -180 {lab=OUT}
N 560 -180 620 -180 {lab=OUT}
N 560 -120 560 -90 {lab=GND}
C {devices/ipin.sym} 100 -520 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} 100 -490 0 0 {name=p2 lab=RF}
C {devices/opin.sym} 100 -460 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} 100 -430 0 1 {name=p4 lab=ISO}
C {devices/iopin.sym} 100 -400 0 1 {name=p5 lab=GND}
C {devices/lab_pin.sym} 420 -480 3 1 {name=p6 lab=IN}
C {devices/lab_pin.sym} 460 -300 0 1 {name=p7 lab=P}
C {devices/lab_pin.sym} 250 -420 3 1 {name=p8 lab=RF}
C {devices/lab_pin.sym} 620 -180 0 1 {name=p9 lab=OUT}
C {devices/lab_pin.sym} 560 -90 1 0 {name=p10 lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -400 0 0 {name=D1
W=40
L=0.3
nf=8
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -250 0 0 {name=D2
W=40
L=0.3
nf=8
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -360 0 0 {name=CP
W=12
L=12
MF=6
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -150 0 0 {name=CS
W=12
L=12
MF=6
model=cap_mim_m3_1
spiceprefix=X
}
