v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fc_ota.sch  folded-cascode OTA, continuous CMFB} 0 -160 0 0 0.6 0.6 {}
C {ipin.sym} -200 0 0 0 {name=p100 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p101 lab=inn}
C {opin.sym} -200 80 0 0 {name=p102 lab=so_p}
C {opin.sym} -200 120 0 0 {name=p103 lab=so_n}
C {ipin.sym} -200 160 0 0 {name=p104 lab=cf_p}
C {ipin.sym} -200 200 0 0 {name=p105 lab=cf_n}
C {ipin.sym} -200 240 0 0 {name=p106 lab=vcm}
C {iopin.sym} -200 280 0 0 {name=p107 lab=ib}
C {ipin.sym} -200 320 0 0 {name=p108 lab=pd_n}
C {iopin.sym} -200 360 0 0 {name=p109 lab=vdd}
C {iopin.sym} -200 400 0 0 {name=p110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB1
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
T {2 uA reference, unit 1 of 2} 45 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPB2
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l4 lab=ib}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=ib}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
T {2 uA reference, unit 2 of 2} 345 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPD
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l8 lab=ib}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 lab=pd_n}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l11 lab=vdd}
T {asleep: ib to vdd} 645 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPI
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l12 lab=pd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l13 lab=pd_n}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l15 lab=vdd}
T {minimum inverter} 945 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNI
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l16 lab=pd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l17 lab=pd_n}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l19 lab=vss}
T {minimum inverter} 1245 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP31
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l20 lab=vbn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 lab=ib}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l23 lab=vdd}
T {1 uA into tail reference} 1545 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN41
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l24 lab=vbn}
C {devices/lab_pin.sym} -20 260 0 0 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 20 290 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l27 lab=vss}
T {tail reference diode} 45 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MN5
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l28 lab=vbn}
C {devices/lab_pin.sym} 280 260 0 0 {name=l29 lab=pd}
C {devices/lab_pin.sym} 320 290 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 320 260 0 1 {name=l31 lab=vss}
T {asleep: vbn to vss} 345 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MP41
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 1 {name=l32 lab=vbnc}
C {devices/lab_pin.sym} 580 260 0 0 {name=l33 lab=ib}
C {devices/lab_pin.sym} 620 230 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 620 260 0 1 {name=l35 lab=vdd}
T {1 uA into cascode bias} 645 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MN6
L=4
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l36 lab=vbnc}
C {devices/lab_pin.sym} 880 260 0 0 {name=l37 lab=vbnc}
C {devices/lab_pin.sym} 920 290 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 920 260 0 1 {name=l39 lab=vss}
T {W/L sets sink Vds near 0.2 V} 945 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MN7
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l40 lab=vbnc}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l41 lab=pd}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l43 lab=vss}
T {asleep: vbnc to vss} 1245 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MN81
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l44 lab=vbpc}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l47 lab=vss}
T {1 uA from cascode bias} 1545 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MP5
L=2
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l48 lab=vbpc}
C {devices/lab_pin.sym} -20 520 0 0 {name=l49 lab=vbpc}
C {devices/lab_pin.sym} 20 490 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 1 {name=l51 lab=vdd}
T {W/L sets fold source Vsd near 0.25 V} 45 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 520 0 0 {name=MN1A
L=0.5
W=10
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029
nrs=0.029
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l52 lab=fold_a}
C {devices/lab_pin.sym} 280 520 0 0 {name=l53 lab=inp}
C {devices/lab_pin.sym} 320 550 0 1 {name=l54 lab=tail}
C {devices/lab_pin.sym} 320 520 0 1 {name=l55 lab=vss}
T {lvt, weak inversion for gm at 0.75 V} 345 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 520 0 0 {name=MN1B
L=0.5
W=10
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029
nrs=0.029
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l56 lab=fold_b}
C {devices/lab_pin.sym} 580 520 0 0 {name=l57 lab=inn}
C {devices/lab_pin.sym} 620 550 0 1 {name=l58 lab=tail}
C {devices/lab_pin.sym} 620 520 0 1 {name=l59 lab=vss}
T {lvt, weak inversion for gm at 0.75 V} 645 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MNT1
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 1 {name=l60 lab=tail}
C {devices/lab_pin.sym} 880 520 0 0 {name=l61 lab=vbn}
C {devices/lab_pin.sym} 920 550 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 920 520 0 1 {name=l63 lab=vss}
T {8 uA tail, unit 1 of 8} 945 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MNT2
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l64 lab=tail}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l65 lab=vbn}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l67 lab=vss}
T {8 uA tail, unit 2 of 8} 1245 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=MNT3
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l68 lab=tail}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l69 lab=vbn}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l71 lab=vss}
T {8 uA tail, unit 3 of 8} 1545 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNT4
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l72 lab=tail}
C {devices/lab_pin.sym} -20 780 0 0 {name=l73 lab=vbn}
C {devices/lab_pin.sym} 20 810 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 20 780 0 1 {name=l75 lab=vss}
T {8 uA tail, unit 4 of 8} 45 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=MNT5
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 1 {name=l76 lab=tail}
C {devices/lab_pin.sym} 280 780 0 0 {name=l77 lab=vbn}
C {devices/lab_pin.sym} 320 810 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 320 780 0 1 {name=l79 lab=vss}
T {8 uA tail, unit 5 of 8} 345 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=MNT6
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l80 lab=tail}
C {devices/lab_pin.sym} 580 780 0 0 {name=l81 lab=vbn}
C {devices/lab_pin.sym} 620 810 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 620 780 0 1 {name=l83 lab=vss}
T {8 uA tail, unit 6 of 8} 645 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MNT7
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 1 {name=l84 lab=tail}
C {devices/lab_pin.sym} 880 780 0 0 {name=l85 lab=vbn}
C {devices/lab_pin.sym} 920 810 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 920 780 0 1 {name=l87 lab=vss}
T {8 uA tail, unit 7 of 8} 945 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MNT8
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l88 lab=tail}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l89 lab=vbn}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l91 lab=vss}
T {8 uA tail, unit 8 of 8} 1245 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 780 0 0 {name=MP1A1
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l92 lab=fold_a}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l93 lab=ib}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l95 lab=vdd}
T {6 uA fold source, unit 1 of 6} 1545 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MP1A2
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l96 lab=fold_a}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l97 lab=ib}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l99 lab=vdd}
T {6 uA fold source, unit 2 of 6} 45 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=MP1A3
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l100 lab=fold_a}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l101 lab=ib}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l103 lab=vdd}
T {6 uA fold source, unit 3 of 6} 345 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=MP1A4
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l104 lab=fold_a}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l105 lab=ib}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l107 lab=vdd}
T {6 uA fold source, unit 4 of 6} 645 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1040 0 0 {name=MP1A5
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l108 lab=fold_a}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l109 lab=ib}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l111 lab=vdd}
T {6 uA fold source, unit 5 of 6} 945 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1040 0 0 {name=MP1A6
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l112 lab=fold_a}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l113 lab=ib}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l115 lab=vdd}
T {6 uA fold source, unit 6 of 6} 1245 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1040 0 0 {name=MP1B1
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l116 lab=fold_b}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l117 lab=ib}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l119 lab=vdd}
T {6 uA fold source, unit 1 of 6} 1545 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MP1B2
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l120 lab=fold_b}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l121 lab=ib}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l123 lab=vdd}
T {6 uA fold source, unit 2 of 6} 45 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MP1B3
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l124 lab=fold_b}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l125 lab=ib}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l127 lab=vdd}
T {6 uA fold source, unit 3 of 6} 345 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MP1B4
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l128 lab=fold_b}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l129 lab=ib}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l131 lab=vdd}
T {6 uA fold source, unit 4 of 6} 645 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=MP1B5
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l132 lab=fold_b}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l133 lab=ib}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l135 lab=vdd}
T {6 uA fold source, unit 5 of 6} 945 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=MP1B6
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l136 lab=fold_b}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l137 lab=ib}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l139 lab=vdd}
T {6 uA fold source, unit 6 of 6} 1245 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=MP2A
L=0.5
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l140 lab=so_n}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l141 lab=vbpc}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l142 lab=fold_a}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l143 lab=vdd}
T {cascode, short L for fold pole} 1545 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MP2B
L=0.5
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l144 lab=so_p}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l145 lab=vbpc}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l146 lab=fold_b}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l147 lab=vdd}
T {cascode, short L for fold pole} 45 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1560 0 0 {name=MN2A
L=0.5
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l148 lab=so_n}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l149 lab=vbnc}
C {devices/lab_pin.sym} 320 1590 0 1 {name=l150 lab=sink_a}
C {devices/lab_pin.sym} 320 1560 0 1 {name=l151 lab=vss}
T {cascode} 345 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=MN2B
L=0.5
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l152 lab=so_p}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l153 lab=vbnc}
C {devices/lab_pin.sym} 620 1590 0 1 {name=l154 lab=sink_b}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l155 lab=vss}
T {cascode} 645 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1560 0 0 {name=MN3A1
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l156 lab=sink_a}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l157 lab=vcmfb}
C {devices/lab_pin.sym} 920 1590 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 920 1560 0 1 {name=l159 lab=vss}
T {2 uA sink, set by CMFB, unit 1 of 2} 945 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1560 0 0 {name=MN3A2
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l160 lab=sink_a}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l161 lab=vcmfb}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 1220 1560 0 1 {name=l163 lab=vss}
T {2 uA sink, set by CMFB, unit 2 of 2} 1245 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1560 0 0 {name=MN3B1
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l164 lab=sink_b}
C {devices/lab_pin.sym} 1480 1560 0 0 {name=l165 lab=vcmfb}
C {devices/lab_pin.sym} 1520 1590 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 1520 1560 0 1 {name=l167 lab=vss}
T {2 uA sink, set by CMFB, unit 1 of 2} 1545 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MN3B2
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l168 lab=sink_b}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l169 lab=vcmfb}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l171 lab=vss}
T {2 uA sink, set by CMFB, unit 2 of 2} 45 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1820 0 0 {name=MNCA
L=1
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 1790 0 1 {name=l172 lab=cm_sense}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l173 lab=cf_p}
C {devices/lab_pin.sym} 320 1850 0 1 {name=l174 lab=cm_src_a}
C {devices/lab_pin.sym} 320 1820 0 1 {name=l175 lab=vss}
T {lvt sense pair} 345 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1820 0 0 {name=MNCB
L=1
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l176 lab=cm_ref}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l177 lab=vcm}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l178 lab=cm_src_b}
C {devices/lab_pin.sym} 620 1820 0 1 {name=l179 lab=vss}
T {lvt sense pair} 645 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1820 0 0 {name=MNCC
L=1
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l180 lab=cm_sense}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l181 lab=cf_n}
C {devices/lab_pin.sym} 920 1850 0 1 {name=l182 lab=cm_src_c}
C {devices/lab_pin.sym} 920 1820 0 1 {name=l183 lab=vss}
T {lvt sense pair} 945 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1820 0 0 {name=MNCD
L=1
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l184 lab=cm_ref}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l185 lab=vcm}
C {devices/lab_pin.sym} 1220 1850 0 1 {name=l186 lab=cm_src_d}
C {devices/lab_pin.sym} 1220 1820 0 1 {name=l187 lab=vss}
T {lvt sense pair} 1245 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1820 0 0 {name=RCA
W=0.35
L=175
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 1790 0 0 {name=l188 lab=cm_src_a}
C {devices/lab_pin.sym} 1500 1850 0 0 {name=l189 lab=cm_src_b}
C {devices/lab_pin.sym} 1480 1820 0 0 {name=l190 lab=vss}
T {1 MOhm keeps the pair linear past 0.5 V} 1545 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2080 0 0 {name=RCB
W=0.35
L=175
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 2050 0 0 {name=l191 lab=cm_src_c}
C {devices/lab_pin.sym} 0 2110 0 0 {name=l192 lab=cm_src_d}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l193 lab=vss}
T {1 MOhm keeps the pair linear past 0.5 V} 45 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2080 0 0 {name=MNCTA1
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 2050 0 1 {name=l194 lab=cm_src_a}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l195 lab=vbn}
C {devices/lab_pin.sym} 320 2110 0 1 {name=l196 lab=vss}
C {devices/lab_pin.sym} 320 2080 0 1 {name=l197 lab=vss}
T {1 uA sense tail} 345 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2080 0 0 {name=MNCTB1
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 2050 0 1 {name=l198 lab=cm_src_b}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l199 lab=vbn}
C {devices/lab_pin.sym} 620 2110 0 1 {name=l200 lab=vss}
C {devices/lab_pin.sym} 620 2080 0 1 {name=l201 lab=vss}
T {1 uA sense tail} 645 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2080 0 0 {name=MNCTC1
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 2050 0 1 {name=l202 lab=cm_src_c}
C {devices/lab_pin.sym} 880 2080 0 0 {name=l203 lab=vbn}
C {devices/lab_pin.sym} 920 2110 0 1 {name=l204 lab=vss}
C {devices/lab_pin.sym} 920 2080 0 1 {name=l205 lab=vss}
T {1 uA sense tail} 945 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2080 0 0 {name=MNCTD1
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 2050 0 1 {name=l206 lab=cm_src_d}
C {devices/lab_pin.sym} 1180 2080 0 0 {name=l207 lab=vbn}
C {devices/lab_pin.sym} 1220 2110 0 1 {name=l208 lab=vss}
C {devices/lab_pin.sym} 1220 2080 0 1 {name=l209 lab=vss}
T {1 uA sense tail} 1245 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2080 0 0 {name=MPC11
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1520 2110 0 1 {name=l210 lab=cm_sense}
C {devices/lab_pin.sym} 1480 2080 0 0 {name=l211 lab=cm_sense}
C {devices/lab_pin.sym} 1520 2050 0 1 {name=l212 lab=vdd}
C {devices/lab_pin.sym} 1520 2080 0 1 {name=l213 lab=vdd}
T {lvt, keeps sense drain high, unit 1 of 2} 1545 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2340 0 0 {name=MPC12
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l214 lab=cm_sense}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l215 lab=cm_sense}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l217 lab=vdd}
T {lvt, keeps sense drain high, unit 2 of 2} 45 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2340 0 0 {name=MPC21
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l218 lab=cm_ref}
C {devices/lab_pin.sym} 280 2340 0 0 {name=l219 lab=cm_ref}
C {devices/lab_pin.sym} 320 2310 0 1 {name=l220 lab=vdd}
C {devices/lab_pin.sym} 320 2340 0 1 {name=l221 lab=vdd}
T {matches MPC1, unit 1 of 2} 345 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2340 0 0 {name=MPC22
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l222 lab=cm_ref}
C {devices/lab_pin.sym} 580 2340 0 0 {name=l223 lab=cm_ref}
C {devices/lab_pin.sym} 620 2310 0 1 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 620 2340 0 1 {name=l225 lab=vdd}
T {matches MPC1, unit 2 of 2} 645 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2340 0 0 {name=MPC31
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l226 lab=vcmfb}
C {devices/lab_pin.sym} 880 2340 0 0 {name=l227 lab=cm_sense}
C {devices/lab_pin.sym} 920 2310 0 1 {name=l228 lab=vdd}
C {devices/lab_pin.sym} 920 2340 0 1 {name=l229 lab=vdd}
T {half the sense current} 945 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2340 0 0 {name=MNC51
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 2310 0 1 {name=l230 lab=vcmfb}
C {devices/lab_pin.sym} 1180 2340 0 0 {name=l231 lab=vcmfb}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l232 lab=vss}
C {devices/lab_pin.sym} 1220 2340 0 1 {name=l233 lab=vss}
T {one unit, sink gain 2} 1245 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2340 0 0 {name=MN9
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 2310 0 1 {name=l234 lab=vcmfb}
C {devices/lab_pin.sym} 1480 2340 0 0 {name=l235 lab=pd}
C {devices/lab_pin.sym} 1520 2370 0 1 {name=l236 lab=vss}
C {devices/lab_pin.sym} 1520 2340 0 1 {name=l237 lab=vss}
T {asleep: vcmfb to vss} 1545 2280 0 0 0.2 0.2 {}
