v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------
* idac.sym  ambient-cancelling 4-bit current DAC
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
L 4 -140 -20 140 -20 {}
L 4 -140 340 140 340 {}
L 4 -140 -20 -140 340 {}
L 4 140 -20 140 340 {}
T {@symname} 0 140 0 0 0.35 0.35 {hcenter=true}
T {@name} 0 175 0 0 0.25 0.25 {hcenter=true}
B 5 157.5 17.5 162.5 22.5 {name=pda dir=inout}
L 7 140 20 160 20 {}
T {pda} 135 14 0 1 0.2 0.2 {}
B 5 157.5 37.5 162.5 42.5 {name=pdk dir=inout}
L 7 140 40 160 40 {}
T {pdk} 135 34 0 1 0.2 0.2 {}
B 5 157.5 57.5 162.5 62.5 {name=vtie dir=inout}
L 7 140 60 160 60 {}
T {vtie} 135 54 0 1 0.2 0.2 {}
B 5 157.5 97.5 162.5 102.5 {name=vcm dir=in}
L 7 140 100 160 100 {}
T {vcm} 135 94 0 1 0.2 0.2 {}
B 5 -162.5 17.5 -157.5 22.5 {name=iref dir=in}
L 7 -160 20 -140 20 {}
T {iref} -135 14 0 0 0.2 0.2 {}
B 5 -162.5 57.5 -157.5 62.5 {name=ref dir=in}
L 7 -160 60 -140 60 {}
T {ref} -135 54 0 0 0.2 0.2 {}
B 5 -162.5 77.5 -157.5 82.5 {name=pd_n dir=in}
L 7 -160 80 -140 80 {}
T {pd_n} -135 74 0 0 0.2 0.2 {}
B 5 -162.5 97.5 -157.5 102.5 {name=rdy dir=in}
L 7 -160 100 -140 100 {}
T {rdy} -135 94 0 0 0.2 0.2 {}
B 5 -162.5 117.5 -157.5 122.5 {name=trimmed dir=in}
L 7 -160 120 -140 120 {}
T {trimmed} -135 114 0 0 0.2 0.2 {}
B 5 -162.5 157.5 -157.5 162.5 {name=test_en dir=in}
L 7 -160 160 -140 160 {}
T {test_en} -135 154 0 0 0.2 0.2 {}
B 5 -162.5 177.5 -157.5 182.5 {name=code3 dir=in}
L 7 -160 180 -140 180 {}
T {code3} -135 174 0 0 0.2 0.2 {}
B 5 -162.5 197.5 -157.5 202.5 {name=code2 dir=in}
L 7 -160 200 -140 200 {}
T {code2} -135 194 0 0 0.2 0.2 {}
B 5 -162.5 217.5 -157.5 222.5 {name=code1 dir=in}
L 7 -160 220 -140 220 {}
T {code1} -135 214 0 0 0.2 0.2 {}
B 5 -162.5 237.5 -157.5 242.5 {name=code0 dir=in}
L 7 -160 240 -140 240 {}
T {code0} -135 234 0 0 0.2 0.2 {}
B 5 -162.5 257.5 -157.5 262.5 {name=tcode3 dir=in}
L 7 -160 260 -140 260 {}
T {tcode3} -135 254 0 0 0.2 0.2 {}
B 5 -162.5 277.5 -157.5 282.5 {name=tcode2 dir=in}
L 7 -160 280 -140 280 {}
T {tcode2} -135 274 0 0 0.2 0.2 {}
B 5 -162.5 297.5 -157.5 302.5 {name=tcode1 dir=in}
L 7 -160 300 -140 300 {}
T {tcode1} -135 294 0 0 0.2 0.2 {}
B 5 -162.5 317.5 -157.5 322.5 {name=tcode0 dir=in}
L 7 -160 320 -140 320 {}
T {tcode0} -135 314 0 0 0.2 0.2 {}
B 5 157.5 157.5 162.5 162.5 {name=tn dir=out}
L 7 140 160 160 160 {}
T {tn} 135 154 0 1 0.2 0.2 {}
B 5 157.5 177.5 162.5 182.5 {name=tnc dir=out}
L 7 140 180 160 180 {}
T {tnc} 135 174 0 1 0.2 0.2 {}
B 5 157.5 217.5 162.5 222.5 {name=tp dir=out}
L 7 140 220 160 220 {}
T {tp} 135 214 0 1 0.2 0.2 {}
B 5 157.5 237.5 162.5 242.5 {name=tpc dir=out}
L 7 140 240 160 240 {}
T {tpc} 135 234 0 1 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 7 0 -40 0 -20 {}
T {vdd} 5 -18 0 0 0.2 0.2 {}
B 5 -2.5 357.5 2.5 362.5 {name=vss dir=inout}
L 7 0 340 0 360 {}
T {vss} 5 322 0 0 0.2 0.2 {}
