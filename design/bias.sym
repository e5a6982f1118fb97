v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* bias.sym  beta multiplier, vcm buffer and wake timers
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
L 4 -120 200 120 200 {}
L 4 -120 -20 -120 200 {}
L 4 120 -20 120 200 {}
B 5 -142.5 17.5 -137.5 22.5 {name=pd_n dir=in}
L 7 -140 20 -120 20 {}
T {pd_n} -115 14 0 0 0.2 0.2 {}
B 5 137.5 117.5 142.5 122.5 {name=vcm dir=out}
L 7 120 120 140 120 {}
T {vcm} 115 114 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=rdy dir=out}
L 7 120 20 140 20 {}
T {rdy} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=trimmed dir=out}
L 7 120 40 140 40 {}
T {trimmed} 115 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=run dir=out}
L 7 120 60 140 60 {}
T {run} 115 54 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=ib_ota dir=inout}
L 7 120 140 140 140 {}
T {ib_ota} 115 134 0 1 0.2 0.2 {}
B 5 137.5 157.5 142.5 162.5 {name=ib_fcr dir=inout}
L 7 120 160 140 160 {}
T {ib_fcr} 115 154 0 1 0.2 0.2 {}
B 5 137.5 177.5 142.5 182.5 {name=ib_fci dir=inout}
L 7 120 180 140 180 {}
T {ib_fci} 115 174 0 1 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 7 0 -40 0 -20 {}
T {vdd} 0 -16 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
L 7 0 200 0 220 {}
T {vss} 0 184 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -70 0 0 0.25 0.25 {hcenter=true}
T {@name} 130 210 0 0 0.2 0.2 {}
