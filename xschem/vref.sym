v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 140 80 140 {}
L 4 -80 -10 -80 140 {}
L 4 80 -10 80 140 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vmid dir=in}
L 4 -100 10 -80 10 {}
T {vmid} -75 4 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vq dir=out}
L 4 80 10 100 10 {}
T {vq} 75 4 0 1 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=kick dir=in}
L 4 -100 60 -80 60 {}
T {kick} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=pd_b dir=in}
L 4 -100 80 -80 80 {}
T {pd_b} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=ibn dir=in}
L 4 -100 110 -80 110 {}
T {ibn} -75 104 0 0 0.2 0.2 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=vdda dir=inout}
L 4 0 -30 0 -10 {}
T {vdda} 5 -8 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 0 140 0 160 {}
T {vss} 5 125 0 0 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 20 145 0 0 0.3 0.3 {}
