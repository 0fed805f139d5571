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
L 4 -80 120 80 120 {}
L 4 -80 -10 -80 120 {}
L 4 80 -10 80 120 {}
B 5 -102.5 7.5 -97.5 12.5 {name=z dir=inout}
L 4 -100 10 -80 10 {}
T {z} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=x dir=inout}
L 4 -100 30 -80 30 {}
T {x} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vq dir=inout}
L 4 -100 50 -80 50 {}
T {vq} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=kick dir=inout}
L 4 -100 70 -80 70 {}
T {kick} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vss dir=inout}
L 4 -100 90 -80 90 {}
T {vss} -75 84 0 0 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} -60 125 0 0 0.3 0.3 {}
