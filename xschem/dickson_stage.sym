v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 4 -60 -60 60 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RF dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=out}
B 5 -22.5 77.5 -17.5 82.5 {name=ISO dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=GND dir=inout}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 60 -75 0 1 0.2 0.2 {}
T {IN} -55 -26 0 0 0.2 0.2 {layer=7}
T {RF} -55 14 0 0 0.2 0.2 {layer=7}
T {OUT} 55 -26 0 1 0.2 0.2 {layer=7}
T {ISO} -26 55 1 1 0.2 0.2 {layer=7}
T {GND} 14 55 1 1 0.2 0.2 {layer=7}
