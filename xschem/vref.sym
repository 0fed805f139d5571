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
L 4 -80 160 80 160 {}
L 4 -80 -10 -80 160 {}
L 4 80 -10 80 160 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vmid dir=inout}
L 4 -100 10 -80 10 {}
T {vmid} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vq dir=inout}
L 4 -100 30 -80 30 {}
T {vq} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=kick dir=inout}
L 4 -100 50 -80 50 {}
T {kick} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=pd_b dir=inout}
L 4 -100 70 -80 70 {}
T {pd_b} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=ibn dir=inout}
L 4 -100 90 -80 90 {}
T {ibn} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vdda dir=inout}
L 4 -100 110 -80 110 {}
T {vdda} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=vss dir=inout}
L 4 -100 130 -80 130 {}
T {vss} -75 124 0 0 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} -60 165 0 0 0.3 0.3 {}
