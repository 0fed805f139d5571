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
L 4 -80 240 80 240 {}
L 4 -80 -10 -80 240 {}
L 4 80 -10 80 240 {}
B 5 -102.5 7.5 -97.5 12.5 {name=isense dir=inout}
L 4 -100 10 -80 10 {}
T {isense} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vref dir=inout}
L 4 -100 30 -80 30 {}
T {vref} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vq dir=inout}
L 4 -100 50 -80 50 {}
T {vq} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=ibn dir=inout}
L 4 -100 70 -80 70 {}
T {ibn} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=ibn_a1 dir=inout}
L 4 -100 90 -80 90 {}
T {ibn_a1} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=amp_ok dir=inout}
L 4 -100 110 -80 110 {}
T {amp_ok} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=kick dir=inout}
L 4 -100 130 -80 130 {}
T {kick} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=kick_b dir=inout}
L 4 -100 150 -80 150 {}
T {kick_b} -75 144 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=w dir=inout}
L 4 -100 170 -80 170 {}
T {w} -75 164 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=vdda dir=inout}
L 4 -100 190 -80 190 {}
T {vdda} -75 184 0 0 0.2 0.2 {}
B 5 -102.5 207.5 -97.5 212.5 {name=vss dir=inout}
L 4 -100 210 -80 210 {}
T {vss} -75 204 0 0 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} -60 245 0 0 0.3 0.3 {}
