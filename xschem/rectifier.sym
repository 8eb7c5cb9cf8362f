v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 60 0 80 {}
B 4 -60 -60 60 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=RF dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=GND dir=inout}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 60 -75 0 1 0.2 0.2 {}
T {RF} -55 -6 0 0 0.2 0.2 {layer=7}
T {OUT} 55 -6 0 1 0.2 0.2 {layer=7}
T {GND} -6 55 1 1 0.2 0.2 {layer=7}
