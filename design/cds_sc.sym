v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 160 100 160 {}
L 4 -100 -20 -100 160 {}
L 4 100 -20 100 160 {}
T {@symname} -40 165 0 0 0.3 0.3 {}
T {@name} 100 -40 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=tp dir=in}
L 4 -120 0 -100 0 {}
T {tp} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=tn dir=in}
L 4 -120 20 -100 20 {}
T {tn} -95 16 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=xp dir=inout}
L 4 100 0 120 0 {}
T {xp} 95 -4 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=xn dir=inout}
L 4 100 20 120 20 {}
T {xn} 95 16 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=sf_p dir=inout}
L 4 100 40 120 40 {}
T {sf_p} 95 36 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=sf_n dir=inout}
L 4 100 60 120 60 {}
T {sf_n} 95 56 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=led dir=in}
L 4 -120 40 -100 40 {}
T {led} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=dark dir=in}
L 4 -120 60 -100 60 {}
T {dark} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=sub dir=in}
L 4 -120 80 -100 80 {}
T {sub} -95 76 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=pd_n dir=in}
L 4 -120 100 -100 100 {}
T {pd_n} -95 96 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vcm dir=in}
L 4 -120 120 -100 120 {}
T {vcm} -95 116 0 0 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=vdd dir=inout}
L 4 100 80 120 80 {}
T {vdd} 95 76 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=vss dir=inout}
L 4 100 100 120 100 {}
T {vss} 95 96 0 1 0.2 0.2 {}
