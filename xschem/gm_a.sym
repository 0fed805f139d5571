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
L 4 -80 180 80 180 {}
L 4 -80 -10 -80 180 {}
L 4 80 -10 80 180 {}
B 5 -102.5 7.5 -97.5 12.5 {name=p dir=in}
L 4 -100 10 -80 10 {}
T {p} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=n dir=in}
L 4 -100 30 -80 30 {}
T {n} -75 24 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=zp dir=out}
L 4 80 10 100 10 {}
T {zp} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=zm dir=out}
L 4 80 30 100 30 {}
T {zm} 75 24 0 1 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=ibn0 dir=in}
L 4 -100 90 -80 90 {}
T {ibn0} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=ibn1 dir=in}
L 4 -100 110 -80 110 {}
T {ibn1} -75 104 0 0 0.2 0.2 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=vdda dir=inout}
L 4 0 -30 0 -10 {}
T {vdda} 5 -8 0 0 0.2 0.2 {}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
L 4 0 180 0 200 {}
T {vss} 5 165 0 0 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 20 185 0 0 0.3 0.3 {}
