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
L 4 -100 140 100 140 {}
L 4 -100 -20 -100 140 {}
L 4 100 -20 100 140 {}
T {@symname} -40 145 0 0 0.3 0.3 {}
T {@name} 100 -40 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in}
L 4 -120 0 -100 0 {}
T {inp} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
L 4 -120 20 -100 20 {}
T {inn} -95 16 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=so_p dir=out}
L 4 100 0 120 0 {}
T {so_p} 95 -4 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=so_n dir=out}
L 4 100 20 120 20 {}
T {so_n} 95 16 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=cf_p dir=in}
L 4 -120 40 -100 40 {}
T {cf_p} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=cf_n dir=in}
L 4 -120 60 -100 60 {}
T {cf_n} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vcm dir=in}
L 4 -120 80 -100 80 {}
T {vcm} -95 76 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=ib dir=inout}
L 4 100 40 120 40 {}
T {ib} 95 36 0 1 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=pd_n dir=in}
L 4 -120 100 -100 100 {}
T {pd_n} -95 96 0 0 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vdd dir=inout}
L 4 100 60 120 60 {}
T {vdd} 95 56 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=vss dir=inout}
L 4 100 80 120 80 {}
T {vss} 95 76 0 1 0.2 0.2 {}
