v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -10 130 -10 {}
L 4 -130 290 130 290 {}
L 4 -130 -10 -130 290 {}
L 4 130 -10 130 290 {}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 295 0 0 0.2 0.2 {hcenter=true}
B 5 147.5 7.5 152.5 12.5 {name=pda dir=inout}
L 4 130 10 150 10 {}
T {pda} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=pdk dir=inout}
L 4 130 30 150 30 {}
T {pdk} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=vtie dir=inout}
L 4 130 50 150 50 {}
T {vtie} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=vcm dir=in}
L 4 130 70 150 70 {}
T {vcm} 125 66 0 1 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=iref dir=in}
L 4 -150 10 -130 10 {}
T {iref} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=ref dir=in}
L 4 -150 30 -130 30 {}
T {ref} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=pd_n dir=in}
L 4 -150 50 -130 50 {}
T {pd_n} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=rdy dir=in}
L 4 -150 70 -130 70 {}
T {rdy} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=trimmed dir=in}
L 4 -150 90 -130 90 {}
T {trimmed} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=test_en dir=in}
L 4 -150 110 -130 110 {}
T {test_en} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=code3 dir=in}
L 4 -150 130 -130 130 {}
T {code3} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=code2 dir=in}
L 4 -150 150 -130 150 {}
T {code2} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=code1 dir=in}
L 4 -150 170 -130 170 {}
T {code1} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=code0 dir=in}
L 4 -150 190 -130 190 {}
T {code0} -125 186 0 0 0.2 0.2 {}
B 5 -152.5 207.5 -147.5 212.5 {name=tcode3 dir=in}
L 4 -150 210 -130 210 {}
T {tcode3} -125 206 0 0 0.2 0.2 {}
B 5 -152.5 227.5 -147.5 232.5 {name=tcode2 dir=in}
L 4 -150 230 -130 230 {}
T {tcode2} -125 226 0 0 0.2 0.2 {}
B 5 -152.5 247.5 -147.5 252.5 {name=tcode1 dir=in}
L 4 -150 250 -130 250 {}
T {tcode1} -125 246 0 0 0.2 0.2 {}
B 5 -152.5 267.5 -147.5 272.5 {name=tcode0 dir=in}
L 4 -150 270 -130 270 {}
T {tcode0} -125 266 0 0 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=tn dir=out}
L 4 130 90 150 90 {}
T {tn} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=tnc dir=out}
L 4 130 110 150 110 {}
T {tnc} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=tp dir=out}
L 4 130 130 150 130 {}
T {tp} 125 126 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=tpc dir=out}
L 4 130 150 150 150 {}
T {tpc} 125 146 0 1 0.2 0.2 {}
B 5 147.5 167.5 152.5 172.5 {name=vdd dir=inout}
L 4 130 170 150 170 {}
T {vdd} 125 166 0 1 0.2 0.2 {}
B 5 147.5 187.5 152.5 192.5 {name=vss dir=inout}
L 4 130 190 150 190 {}
T {vss} 125 186 0 1 0.2 0.2 {}
