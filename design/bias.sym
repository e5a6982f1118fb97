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
L 4 -120 -10 120 -10 {}
L 4 -120 200 120 200 {}
L 4 -120 -10 -120 200 {}
L 4 120 -10 120 200 {}
B 5 -142.5 7.5 -137.5 12.5 {name=pd_n dir=in}
L 7 -140 10 -120 10 {}
T {pd_n} -115 4 0 0 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=vcm dir=out}
L 7 120 10 140 10 {}
T {vcm} 115 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=rdy dir=out}
L 7 120 30 140 30 {}
T {rdy} 115 24 0 1 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=trimmed dir=out}
L 7 120 50 140 50 {}
T {trimmed} 115 44 0 1 0.2 0.2 {}
B 5 137.5 67.5 142.5 72.5 {name=run dir=out}
L 7 120 70 140 70 {}
T {run} 115 64 0 1 0.2 0.2 {}
B 5 137.5 87.5 142.5 92.5 {name=ib_ota dir=inout}
L 7 120 90 140 90 {}
T {ib_ota} 115 84 0 1 0.2 0.2 {}
B 5 137.5 107.5 142.5 112.5 {name=ib_fcr dir=inout}
L 7 120 110 140 110 {}
T {ib_fcr} 115 104 0 1 0.2 0.2 {}
B 5 137.5 127.5 142.5 132.5 {name=ib_fci dir=inout}
L 7 120 130 140 130 {}
T {ib_fci} 115 124 0 1 0.2 0.2 {}
B 5 137.5 147.5 142.5 152.5 {name=vdd dir=inout}
L 7 120 150 140 150 {}
T {vdd} 115 144 0 1 0.2 0.2 {}
B 5 137.5 167.5 142.5 172.5 {name=vss dir=inout}
L 7 120 170 140 170 {}
T {vss} 115 164 0 1 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 205 0 0 0.2 0.2 {hcenter=true}
