v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -130 130 -130 {}
L 4 -130 130 130 130 {}
L 4 -130 -130 -130 130 {}
L 4 130 -130 130 130 {}
T {@symname} -40 -160 0 0 0.3 0.3 {}
T {@name} 135 -150 0 0 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=pda dir=inout}
L 4 130 -110 150 -110 {}
T {pda} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=pdk dir=inout}
L 4 130 -90 150 -90 {}
T {pdk} 125 -94 0 1 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=iref dir=in}
L 4 -150 -110 -130 -110 {}
T {iref} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=ref dir=in}
L 4 -150 -90 -130 -90 {}
T {ref} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=pd_n dir=in}
L 4 -150 -70 -130 -70 {}
T {pd_n} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=test_en dir=in}
L 4 -150 -50 -130 -50 {}
T {test_en} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=code3 dir=in}
L 4 -150 -30 -130 -30 {}
T {code3} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=code2 dir=in}
L 4 -150 -10 -130 -10 {}
T {code2} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=code1 dir=in}
L 4 -150 10 -130 10 {}
T {code1} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=code0 dir=in}
L 4 -150 30 -130 30 {}
T {code0} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=tcode3 dir=in}
L 4 -150 50 -130 50 {}
T {tcode3} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=tcode2 dir=in}
L 4 -150 70 -130 70 {}
T {tcode2} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=tcode1 dir=in}
L 4 -150 90 -130 90 {}
T {tcode1} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=tcode0 dir=in}
L 4 -150 110 -130 110 {}
T {tcode0} -125 106 0 0 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=tn dir=out}
L 4 130 -70 150 -70 {}
T {tn} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=tnc dir=out}
L 4 130 -50 150 -50 {}
T {tnc} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=tp dir=out}
L 4 130 -30 150 -30 {}
T {tp} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=tpc dir=out}
L 4 130 -10 150 -10 {}
T {tpc} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=vdd dir=inout}
L 4 130 10 150 10 {}
T {vdd} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=vss dir=inout}
L 4 130 30 150 30 {}
T {vss} 125 26 0 1 0.2 0.2 {}
