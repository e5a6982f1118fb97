v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cds_sc.sch  flip-around CDS switches and capacitors} 0 -160 0 0 0.6 0.6 {}
C {ipin.sym} -200 0 0 0 {name=p100 lab=tp}
C {ipin.sym} -200 40 0 0 {name=p101 lab=tn}
C {iopin.sym} -200 80 0 0 {name=p102 lab=xp}
C {iopin.sym} -200 120 0 0 {name=p103 lab=xn}
C {iopin.sym} -200 160 0 0 {name=p104 lab=sf_p}
C {iopin.sym} -200 200 0 0 {name=p105 lab=sf_n}
C {ipin.sym} -200 240 0 0 {name=p106 lab=led}
C {ipin.sym} -200 280 0 0 {name=p107 lab=dark}
C {ipin.sym} -200 320 0 0 {name=p108 lab=sub}
C {ipin.sym} -200 360 0 0 {name=p109 lab=pd_n}
C {ipin.sym} -200 400 0 0 {name=p110 lab=vcm}
C {iopin.sym} -200 440 0 0 {name=p111 lab=vdd}
C {iopin.sym} -200 480 0 0 {name=p112 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CLA
W=32
L=32
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 lab=xn}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 lab=led_a}
T {2 pF, same unit as the dark caps} 45 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CLB
W=32
L=32
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l2 lab=xp}
C {devices/lab_pin.sym} 300 30 0 0 {name=l3 lab=led_b}
T {2 pF, same unit as the dark caps} 345 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CDA
W=32
L=32
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l4 lab=xn}
C {devices/lab_pin.sym} 600 30 0 0 {name=l5 lab=dark_a}
T {2 pF, same unit as the LED caps} 645 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CDB
W=32
L=32
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l6 lab=xp}
C {devices/lab_pin.sym} 900 30 0 0 {name=l7 lab=dark_b}
T {2 pF, same unit as the LED caps} 945 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNTLA
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l8 lab=led_a}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l9 lab=led_on}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l10 lab=tp}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l11 lab=vss}
T {track, equal in all four} 1245 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPTLA
L=0.15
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l12 lab=led_a}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l13 lab=led_off}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l14 lab=tp}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l15 lab=vdd}
T {track, equal in all four} 1545 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNTLB
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l16 lab=led_b}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l17 lab=led_on}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l18 lab=tn}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l19 lab=vss}
T {track, equal in all four} 1845 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPTLB
L=0.15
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l20 lab=led_b}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l21 lab=led_off}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l22 lab=tn}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l23 lab=vdd}
T {track, equal in all four} 2145 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNTDA
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l24 lab=dark_a}
C {devices/lab_pin.sym} -20 260 0 0 {name=l25 lab=dark_on}
C {devices/lab_pin.sym} 20 290 0 1 {name=l26 lab=tn}
C {devices/lab_pin.sym} 20 260 0 1 {name=l27 lab=vss}
T {track, equal in all four} 45 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=MPTDA
L=0.15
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 1 {name=l28 lab=dark_a}
C {devices/lab_pin.sym} 280 260 0 0 {name=l29 lab=dark_off}
C {devices/lab_pin.sym} 320 230 0 1 {name=l30 lab=tn}
C {devices/lab_pin.sym} 320 260 0 1 {name=l31 lab=vdd}
T {track, equal in all four} 345 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MNTDB
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l32 lab=dark_b}
C {devices/lab_pin.sym} 580 260 0 0 {name=l33 lab=dark_on}
C {devices/lab_pin.sym} 620 290 0 1 {name=l34 lab=tp}
C {devices/lab_pin.sym} 620 260 0 1 {name=l35 lab=vss}
T {track, equal in all four} 645 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MPTDB
L=0.15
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 290 0 1 {name=l36 lab=dark_b}
C {devices/lab_pin.sym} 880 260 0 0 {name=l37 lab=dark_off}
C {devices/lab_pin.sym} 920 230 0 1 {name=l38 lab=tp}
C {devices/lab_pin.sym} 920 260 0 1 {name=l39 lab=vdd}
T {track, equal in all four} 945 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MNRA
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l40 lab=xn}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l41 lab=rst}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l42 lab=sf_p}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l43 lab=vss}
T {small, its charge lands as common mode} 1245 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=MPRA
L=0.15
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l44 lab=xn}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l45 lab=rst_n}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l46 lab=sf_p}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l47 lab=vdd}
T {small, its charge lands as common mode} 1545 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=MNRB
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l48 lab=xp}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l49 lab=rst}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l50 lab=sf_n}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l51 lab=vss}
T {small, its charge lands as common mode} 1845 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=MPRB
L=0.15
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l52 lab=xp}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l53 lab=rst_n}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l54 lab=sf_n}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l55 lab=vdd}
T {small, its charge lands as common mode} 2145 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNFA
L=0.15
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
C {devices/lab_pin.sym} 20 490 0 1 {name=l56 lab=led_a}
C {devices/lab_pin.sym} -20 520 0 0 {name=l57 lab=flip}
C {devices/lab_pin.sym} 20 550 0 1 {name=l58 lab=sf_p}
C {devices/lab_pin.sym} 20 520 0 1 {name=l59 lab=vss}
T {flip, low R inside the loop} 45 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=MPFA
L=0.15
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
C {devices/lab_pin.sym} 320 550 0 1 {name=l60 lab=led_a}
C {devices/lab_pin.sym} 280 520 0 0 {name=l61 lab=flip_n}
C {devices/lab_pin.sym} 320 490 0 1 {name=l62 lab=sf_p}
C {devices/lab_pin.sym} 320 520 0 1 {name=l63 lab=vdd}
T {flip, low R inside the loop} 345 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MNFB
L=0.15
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
C {devices/lab_pin.sym} 620 490 0 1 {name=l64 lab=led_b}
C {devices/lab_pin.sym} 580 520 0 0 {name=l65 lab=flip}
C {devices/lab_pin.sym} 620 550 0 1 {name=l66 lab=sf_n}
C {devices/lab_pin.sym} 620 520 0 1 {name=l67 lab=vss}
T {flip, low R inside the loop} 645 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=MPFB
L=0.15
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
C {devices/lab_pin.sym} 920 550 0 1 {name=l68 lab=led_b}
C {devices/lab_pin.sym} 880 520 0 0 {name=l69 lab=flip_n}
C {devices/lab_pin.sym} 920 490 0 1 {name=l70 lab=sf_n}
C {devices/lab_pin.sym} 920 520 0 1 {name=l71 lab=vdd}
T {flip, low R inside the loop} 945 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MNSD
L=0.15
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
C {devices/lab_pin.sym} 1220 490 0 1 {name=l72 lab=dark_a}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l73 lab=flip}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l74 lab=dark_b}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l75 lab=vss}
T {sized as flip, in the loop} 1245 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=MPSD
L=0.15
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
C {devices/lab_pin.sym} 1520 550 0 1 {name=l76 lab=dark_a}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l77 lab=flip_n}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l78 lab=dark_b}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l79 lab=vdd}
T {sized as flip, in the loop} 1545 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=MPTRK0
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l80 lab=trk_s0}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l81 lab=led}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l83 lab=vdd}
T {minimum logic} 1845 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 520 0 0 {name=MPTRK1
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l84 lab=track_n}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l85 lab=dark}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l86 lab=trk_s0}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l87 lab=vdd}
T {minimum logic} 2145 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNTRK0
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
C {devices/lab_pin.sym} 20 750 0 1 {name=l88 lab=track_n}
C {devices/lab_pin.sym} -20 780 0 0 {name=l89 lab=led}
C {devices/lab_pin.sym} 20 810 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 20 780 0 1 {name=l91 lab=vss}
T {minimum logic} 45 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=MNTRK1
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
C {devices/lab_pin.sym} 320 750 0 1 {name=l92 lab=track_n}
C {devices/lab_pin.sym} 280 780 0 0 {name=l93 lab=dark}
C {devices/lab_pin.sym} 320 810 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 320 780 0 1 {name=l95 lab=vss}
T {minimum logic} 345 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=MNTRK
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
C {devices/lab_pin.sym} 620 750 0 1 {name=l96 lab=track}
C {devices/lab_pin.sym} 580 780 0 0 {name=l97 lab=track_n}
C {devices/lab_pin.sym} 620 810 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 620 780 0 1 {name=l99 lab=vss}
T {minimum logic} 645 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 780 0 0 {name=MPTRK
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 810 0 1 {name=l100 lab=track}
C {devices/lab_pin.sym} 880 780 0 0 {name=l101 lab=track_n}
C {devices/lab_pin.sym} 920 750 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 920 780 0 1 {name=l103 lab=vdd}
T {minimum logic} 945 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MNTD11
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l104 lab=td1_mid}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l105 lab=track}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l107 lab=vss}
T {L=2, reset stays open past bottom plate} 1245 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 780 0 0 {name=MPTD11
L=2
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l108 lab=td1_mid}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l109 lab=track}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l111 lab=vdd}
T {L=2, reset stays open past bottom plate} 1545 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=MNTD12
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l112 lab=track_d1}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l113 lab=td1_mid}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l115 lab=vss}
T {L=2, reset stays open past bottom plate} 1845 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 780 0 0 {name=MPTD12
L=2
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l116 lab=track_d1}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l117 lab=td1_mid}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l119 lab=vdd}
T {L=2, reset stays open past bottom plate} 2145 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MNTD21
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l120 lab=td2_mid}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l121 lab=track_d1}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l123 lab=vss}
T {L=2, reset stays open past bottom plate} 45 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=MPTD21
L=2
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l124 lab=td2_mid}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l125 lab=track_d1}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l127 lab=vdd}
T {L=2, reset stays open past bottom plate} 345 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=MNTD22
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l128 lab=track_d2}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l129 lab=td2_mid}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l131 lab=vss}
T {L=2, reset stays open past bottom plate} 645 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1040 0 0 {name=MPTD22
L=2
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l132 lab=track_d2}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l133 lab=td2_mid}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l135 lab=vdd}
T {L=2, reset stays open past bottom plate} 945 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=MNLD1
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l136 lab=ld_mid}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l137 lab=led}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l139 lab=vss}
T {L=2 delays the bottom plate} 1245 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1040 0 0 {name=MPLD1
L=2
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l140 lab=ld_mid}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l141 lab=led}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l143 lab=vdd}
T {L=2 delays the bottom plate} 1545 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=MNLD2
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l144 lab=led_on}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l145 lab=ld_mid}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l147 lab=vss}
T {L=2 delays the bottom plate} 1845 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1040 0 0 {name=MPLD2
L=2
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l148 lab=led_on}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l149 lab=ld_mid}
C {devices/lab_pin.sym} 2120 1010 0 1 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 2120 1040 0 1 {name=l151 lab=vdd}
T {L=2 delays the bottom plate} 2145 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNLDI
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
C {devices/lab_pin.sym} 20 1270 0 1 {name=l152 lab=led_off}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l153 lab=led_on}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l155 lab=vss}
T {minimum logic} 45 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MPLDI
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l156 lab=led_off}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l157 lab=led_on}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l159 lab=vdd}
T {minimum logic} 345 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MNDD1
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l160 lab=dd_mid}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l161 lab=dark}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l163 lab=vss}
T {L=2 delays the bottom plate} 645 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=MPDD1
L=2
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l164 lab=dd_mid}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l165 lab=dark}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l167 lab=vdd}
T {L=2 delays the bottom plate} 945 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MNDD2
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l168 lab=dark_on}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l169 lab=dd_mid}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l171 lab=vss}
T {L=2 delays the bottom plate} 1245 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=MPDD2
L=2
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l172 lab=dark_on}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l173 lab=dd_mid}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l175 lab=vdd}
T {L=2 delays the bottom plate} 1545 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MNDDI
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
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l176 lab=dark_off}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l177 lab=dark_on}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l178 lab=vss}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l179 lab=vss}
T {minimum logic} 1845 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1300 0 0 {name=MPDDI
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l180 lab=dark_off}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l181 lab=dark_on}
C {devices/lab_pin.sym} 2120 1270 0 1 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 2120 1300 0 1 {name=l183 lab=vdd}
T {minimum logic} 2145 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MNSBD1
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l184 lab=sbd_mid}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l185 lab=sub}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l187 lab=vss}
T {break before make} 45 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1560 0 0 {name=MPSBD1
L=2
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 1590 0 1 {name=l188 lab=sbd_mid}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l189 lab=sub}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 320 1560 0 1 {name=l191 lab=vdd}
T {break before make} 345 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=MNSBD2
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l192 lab=sub_d}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l193 lab=sbd_mid}
C {devices/lab_pin.sym} 620 1590 0 1 {name=l194 lab=vss}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l195 lab=vss}
T {break before make} 645 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1560 0 0 {name=MPSBD2
L=2
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 1590 0 1 {name=l196 lab=sub_d}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l197 lab=sbd_mid}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 920 1560 0 1 {name=l199 lab=vdd}
T {break before make} 945 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1560 0 0 {name=MNWIN0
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
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l200 lab=win_s0}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l201 lab=track_n}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 1220 1560 0 1 {name=l203 lab=vss}
T {minimum logic} 1245 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1560 0 0 {name=MNWIN1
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
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l204 lab=window_n}
C {devices/lab_pin.sym} 1480 1560 0 0 {name=l205 lab=track_d2}
C {devices/lab_pin.sym} 1520 1590 0 1 {name=l206 lab=win_s0}
C {devices/lab_pin.sym} 1520 1560 0 1 {name=l207 lab=vss}
T {minimum logic} 1545 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1560 0 0 {name=MPWIN0
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l208 lab=window_n}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l209 lab=track_n}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 1820 1560 0 1 {name=l211 lab=vdd}
T {minimum logic} 1845 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1560 0 0 {name=MPWIN1
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 1590 0 1 {name=l212 lab=window_n}
C {devices/lab_pin.sym} 2080 1560 0 0 {name=l213 lab=track_d2}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 2120 1560 0 1 {name=l215 lab=vdd}
T {minimum logic} 2145 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MPSBN0
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l216 lab=sbn_s0}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l217 lab=sub}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l219 lab=vdd}
T {minimum logic} 45 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1820 0 0 {name=MPSBN1
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 1850 0 1 {name=l220 lab=sub_idle}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l221 lab=sub_d}
C {devices/lab_pin.sym} 320 1790 0 1 {name=l222 lab=sbn_s0}
C {devices/lab_pin.sym} 320 1820 0 1 {name=l223 lab=vdd}
T {minimum logic} 345 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1820 0 0 {name=MNSBN0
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
C {devices/lab_pin.sym} 620 1790 0 1 {name=l224 lab=sub_idle}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l225 lab=sub}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 620 1820 0 1 {name=l227 lab=vss}
T {minimum logic} 645 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1820 0 0 {name=MNSBN1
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
C {devices/lab_pin.sym} 920 1790 0 1 {name=l228 lab=sub_idle}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l229 lab=sub_d}
C {devices/lab_pin.sym} 920 1850 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 920 1820 0 1 {name=l231 lab=vss}
T {minimum logic} 945 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1820 0 0 {name=MNRST0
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
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l232 lab=rst_s0}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l233 lab=pd_n}
C {devices/lab_pin.sym} 1220 1850 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} 1220 1820 0 1 {name=l235 lab=vss}
T {minimum logic} 1245 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1820 0 0 {name=MNRST1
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
C {devices/lab_pin.sym} 1520 1790 0 1 {name=l236 lab=rst_s1}
C {devices/lab_pin.sym} 1480 1820 0 0 {name=l237 lab=window_n}
C {devices/lab_pin.sym} 1520 1850 0 1 {name=l238 lab=rst_s0}
C {devices/lab_pin.sym} 1520 1820 0 1 {name=l239 lab=vss}
T {minimum logic} 1545 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1820 0 0 {name=MNRST2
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
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l240 lab=rst_n}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l241 lab=sub_idle}
C {devices/lab_pin.sym} 1820 1850 0 1 {name=l242 lab=rst_s1}
C {devices/lab_pin.sym} 1820 1820 0 1 {name=l243 lab=vss}
T {minimum logic} 1845 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1820 0 0 {name=MPRST0
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 1850 0 1 {name=l244 lab=rst_n}
C {devices/lab_pin.sym} 2080 1820 0 0 {name=l245 lab=pd_n}
C {devices/lab_pin.sym} 2120 1790 0 1 {name=l246 lab=vdd}
C {devices/lab_pin.sym} 2120 1820 0 1 {name=l247 lab=vdd}
T {minimum logic} 2145 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MPRST1
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l248 lab=rst_n}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l249 lab=window_n}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l251 lab=vdd}
T {minimum logic} 45 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2080 0 0 {name=MPRST2
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 2110 0 1 {name=l252 lab=rst_n}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l253 lab=sub_idle}
C {devices/lab_pin.sym} 320 2050 0 1 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 320 2080 0 1 {name=l255 lab=vdd}
T {minimum logic} 345 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2080 0 0 {name=MNRSI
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
C {devices/lab_pin.sym} 620 2050 0 1 {name=l256 lab=rst}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l257 lab=rst_n}
C {devices/lab_pin.sym} 620 2110 0 1 {name=l258 lab=vss}
C {devices/lab_pin.sym} 620 2080 0 1 {name=l259 lab=vss}
T {minimum logic} 645 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2080 0 0 {name=MPRSI
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 2110 0 1 {name=l260 lab=rst}
C {devices/lab_pin.sym} 880 2080 0 0 {name=l261 lab=rst_n}
C {devices/lab_pin.sym} 920 2050 0 1 {name=l262 lab=vdd}
C {devices/lab_pin.sym} 920 2080 0 1 {name=l263 lab=vdd}
T {minimum logic} 945 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2080 0 0 {name=MNFLP0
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
C {devices/lab_pin.sym} 1220 2050 0 1 {name=l264 lab=flp_s0}
C {devices/lab_pin.sym} 1180 2080 0 0 {name=l265 lab=sub}
C {devices/lab_pin.sym} 1220 2110 0 1 {name=l266 lab=vss}
C {devices/lab_pin.sym} 1220 2080 0 1 {name=l267 lab=vss}
T {minimum logic} 1245 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2080 0 0 {name=MNFLP1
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
C {devices/lab_pin.sym} 1520 2050 0 1 {name=l268 lab=flip_n}
C {devices/lab_pin.sym} 1480 2080 0 0 {name=l269 lab=sub_d}
C {devices/lab_pin.sym} 1520 2110 0 1 {name=l270 lab=flp_s0}
C {devices/lab_pin.sym} 1520 2080 0 1 {name=l271 lab=vss}
T {minimum logic} 1545 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2080 0 0 {name=MPFLP0
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 2110 0 1 {name=l272 lab=flip_n}
C {devices/lab_pin.sym} 1780 2080 0 0 {name=l273 lab=sub}
C {devices/lab_pin.sym} 1820 2050 0 1 {name=l274 lab=vdd}
C {devices/lab_pin.sym} 1820 2080 0 1 {name=l275 lab=vdd}
T {minimum logic} 1845 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2080 0 0 {name=MPFLP1
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 2110 0 1 {name=l276 lab=flip_n}
C {devices/lab_pin.sym} 2080 2080 0 0 {name=l277 lab=sub_d}
C {devices/lab_pin.sym} 2120 2050 0 1 {name=l278 lab=vdd}
C {devices/lab_pin.sym} 2120 2080 0 1 {name=l279 lab=vdd}
T {minimum logic} 2145 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MNFLI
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
C {devices/lab_pin.sym} 20 2310 0 1 {name=l280 lab=flip}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l281 lab=flip_n}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l282 lab=vss}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l283 lab=vss}
T {minimum logic} 45 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2340 0 0 {name=MPFLI
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l284 lab=flip}
C {devices/lab_pin.sym} 280 2340 0 0 {name=l285 lab=flip_n}
C {devices/lab_pin.sym} 320 2310 0 1 {name=l286 lab=vdd}
C {devices/lab_pin.sym} 320 2340 0 1 {name=l287 lab=vdd}
T {minimum logic} 345 2280 0 0 0.2 0.2 {}
