v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* tmirror.sym  test current mirror, 0.5 uA per half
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
L 4 -130 -80 130 -80 {}
L 4 -130 80 130 80 {}
L 4 -130 -80 -130 80 {}
L 4 130 -80 130 80 {}
T {@symname} -40 -110 0 0 0.3 0.3 {}
T {@name} 135 -100 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=pda dir=inout}
L 4 130 -60 150 -60 {}
T {pda} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=pdk dir=inout}
L 4 130 -40 150 -40 {}
T {pdk} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=tinj dir=in}
L 4 -150 -60 -130 -60 {}
T {tinj} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=test_en dir=in}
L 4 -150 -40 -130 -40 {}
T {test_en} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=pd_n dir=in}
L 4 -150 -20 -130 -20 {}
T {pd_n} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=tn dir=in}
L 4 -150 0 -130 0 {}
T {tn} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=tnc dir=in}
L 4 -150 20 -130 20 {}
T {tnc} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=tp dir=in}
L 4 -150 40 -130 40 {}
T {tp} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=tpc dir=in}
L 4 -150 60 -130 60 {}
T {tpc} -125 56 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=vdd dir=inout}
L 4 130 -20 150 -20 {}
T {vdd} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vss dir=inout}
L 4 130 0 150 0 {}
T {vss} 125 -4 0 1 0.2 0.2 {}
