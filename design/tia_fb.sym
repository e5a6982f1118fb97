v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* tia_fb.sym  feedback strings, range switches and reset
* ------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 180 120 180 {}
L 4 -120 -20 -120 180 {}
L 4 120 -20 120 180 {}
B 5 -142.5 17.5 -137.5 22.5 {name=inp dir=inout}
L 7 -140 20 -120 20 {}
T {inp} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=inn dir=inout}
L 7 -140 40 -120 40 {}
T {inn} -115 34 0 0 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=fb_p dir=inout}
L 7 120 20 140 20 {}
T {fb_p} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=fb_n dir=inout}
L 7 120 40 140 40 {}
T {fb_n} 115 34 0 1 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=rng1 dir=in}
L 7 -140 80 -120 80 {}
T {rng1} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=rng0 dir=in}
L 7 -140 100 -120 100 {}
T {rng0} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=ref dir=in}
L 7 -140 120 -120 120 {}
T {ref} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=trimmed dir=in}
L 7 -140 140 -120 140 {}
T {trimmed} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=run dir=in}
L 7 -140 160 -120 160 {}
T {run} -115 154 0 0 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=vtie dir=inout}
L 7 120 80 140 80 {}
T {vtie} 115 74 0 1 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 7 0 -40 0 -20 {}
T {vdd} 0 -16 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
L 7 0 180 0 200 {}
T {vss} 0 164 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -70 0 0 0.25 0.25 {hcenter=true}
T {@name} 130 190 0 0 0.2 0.2 {}
