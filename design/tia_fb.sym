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
L 4 -120 -10 120 -10 {}
L 4 -120 140 120 140 {}
L 4 -120 -10 -120 140 {}
L 4 120 -10 120 140 {}
B 5 137.5 7.5 142.5 12.5 {name=inp dir=inout}
L 7 120 10 140 10 {}
T {inp} 115 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=inn dir=inout}
L 7 120 30 140 30 {}
T {inn} 115 24 0 1 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=fb_p dir=inout}
L 7 120 50 140 50 {}
T {fb_p} 115 44 0 1 0.2 0.2 {}
B 5 137.5 67.5 142.5 72.5 {name=fb_n dir=inout}
L 7 120 70 140 70 {}
T {fb_n} 115 64 0 1 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=rng1 dir=in}
L 7 -140 10 -120 10 {}
T {rng1} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=rng0 dir=in}
L 7 -140 30 -120 30 {}
T {rng0} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=ref dir=in}
L 7 -140 50 -120 50 {}
T {ref} -115 44 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=trimmed dir=in}
L 7 -140 70 -120 70 {}
T {trimmed} -115 64 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=run dir=in}
L 7 -140 90 -120 90 {}
T {run} -115 84 0 0 0.2 0.2 {}
B 5 -142.5 107.5 -137.5 112.5 {name=vtie dir=inout}
L 7 -140 110 -120 110 {}
T {vtie} -115 104 0 0 0.2 0.2 {}
B 5 137.5 87.5 142.5 92.5 {name=vdd dir=inout}
L 7 120 90 140 90 {}
T {vdd} 115 84 0 1 0.2 0.2 {}
B 5 137.5 107.5 142.5 112.5 {name=vss dir=inout}
L 7 120 110 140 110 {}
T {vss} 115 104 0 1 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 145 0 0 0.2 0.2 {hcenter=true}
