v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* bias.sch  beta multiplier, vcm buffer and wake timers
* ------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  beta multiplier, vcm buffer and wake timers} -40 -200 0 0 0.6 0.6 {}
C {ipin.sym} 0 40 0 0 {name=p1 lab=pd_n}
C {opin.sym} 0 80 0 0 {name=p2 lab=vcm}
C {opin.sym} 0 120 0 0 {name=p3 lab=rdy}
C {opin.sym} 0 160 0 0 {name=p10 lab=trimmed}
C {opin.sym} 0 200 0 0 {name=p4 lab=run}
C {iopin.sym} 0 240 0 0 {name=p5 lab=ib_ota}
C {iopin.sym} 0 280 0 0 {name=p6 lab=ib_fcr}
C {iopin.sym} 0 320 0 0 {name=p7 lab=ib_fci}
C {iopin.sym} 0 360 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 400 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MN1 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 50 0 1 {name=l1 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 80 0 0 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 110 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 80 0 1 {name=l4 sig_type=std_logic lab=vss}
T {unit reference diode} 340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 80 0 0 {name=MN2a W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 50 0 1 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 800 80 0 0 {name=l6 sig_type=std_logic lab=nb}
C {lab_pin.sym} 840 110 0 1 {name=l7 sig_type=std_logic lab=rs}
C {lab_pin.sym} 840 80 0 1 {name=l8 sig_type=std_logic lab=vss}
T {one of four units, K=4} 760 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 80 0 0 {name=MN2b W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 50 0 1 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 80 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1260 110 0 1 {name=l11 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1260 80 0 1 {name=l12 sig_type=std_logic lab=vss}
T {one of four units, K=4} 1180 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 80 0 0 {name=MN2c W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 50 0 1 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1640 80 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1680 110 0 1 {name=l15 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1680 80 0 1 {name=l16 sig_type=std_logic lab=vss}
T {one of four units, K=4} 1600 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 80 0 0 {name=MN2d W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 50 0 1 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2060 80 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2100 110 0 1 {name=l19 sig_type=std_logic lab=rs}
C {lab_pin.sym} 2100 80 0 1 {name=l20 sig_type=std_logic lab=vss}
T {one of four units, K=4} 2020 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 80 0 0 {name=RB W=1 L=185 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 50 0 1 {name=l21 sig_type=std_logic lab=rs}
C {lab_pin.sym} 2500 110 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 80 0 0 {name=l23 sig_type=std_logic lab=vss}
T {sets the 0.92 uA unit current} 2440 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 340 0 0 {name=MP1 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l24 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 340 0 0 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 310 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 340 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {long L for supply rejection} 340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 340 0 0 {name=MP2 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l28 sig_type=std_logic lab=pb}
C {lab_pin.sym} 800 340 0 0 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 840 310 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 340 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {long L for supply rejection} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 340 0 0 {name=MO1 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 310 0 1 {name=l32 sig_type=std_logic lab=ib_ota}
C {lab_pin.sym} 1220 340 0 0 {name=l33 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1260 370 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 340 0 1 {name=l35 sig_type=std_logic lab=vss}
T {4x, long L holds 4 uA} 1180 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 340 0 0 {name=MO2 W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 310 0 1 {name=l36 sig_type=std_logic lab=ib_fcr}
C {lab_pin.sym} 1640 340 0 0 {name=l37 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1680 370 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 340 0 1 {name=l39 sig_type=std_logic lab=vss}
T {2x, long L holds 2 uA} 1600 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 340 0 0 {name=MO3 W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 310 0 1 {name=l40 sig_type=std_logic lab=ib_fci}
C {lab_pin.sym} 2060 340 0 0 {name=l41 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2100 370 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 340 0 1 {name=l43 sig_type=std_logic lab=vss}
T {2x, long L holds 2 uA} 2020 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 340 0 0 {name=MPR W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l44 sig_type=std_logic lab=g}
C {lab_pin.sym} 2480 340 0 0 {name=l45 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2520 310 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 340 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {1 uA into the reference} 2440 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MR1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l48 sig_type=std_logic lab=g}
C {lab_pin.sym} 380 600 0 0 {name=l49 sig_type=std_logic lab=g}
C {lab_pin.sym} 420 630 0 1 {name=l50 sig_type=std_logic lab=h}
C {lab_pin.sym} 420 600 0 1 {name=l51 sig_type=std_logic lab=vss}
T {replica of the follower} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 600 0 0 {name=MR2 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l52 sig_type=std_logic lab=h}
C {lab_pin.sym} 800 600 0 0 {name=l53 sig_type=std_logic lab=h}
C {lab_pin.sym} 840 630 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 600 0 1 {name=l55 sig_type=std_logic lab=vss}
T {Vgs sets vcm, tracks the current} 760 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=MPR2 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 630 0 1 {name=l56 sig_type=std_logic lab=h}
C {lab_pin.sym} 1220 600 0 0 {name=l57 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1260 570 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 600 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {returns the current MR4 takes} 1180 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 600 0 0 {name=MR4 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 630 0 1 {name=l60 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1640 600 0 0 {name=l61 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1680 570 0 1 {name=l62 sig_type=std_logic lab=h}
C {lab_pin.sym} 1680 600 0 1 {name=l63 sig_type=std_logic lab=h}
T {replica of the sink follower} 1600 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 600 0 0 {name=MSK W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l64 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2060 600 0 0 {name=l65 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2100 630 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 600 0 1 {name=l67 sig_type=std_logic lab=vss}
T {1 uA through MR4} 2020 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 600 0 0 {name=MF W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 600 0 0 {name=l69 sig_type=std_logic lab=g}
C {lab_pin.sym} 2520 630 0 1 {name=l70 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2520 600 0 1 {name=l71 sig_type=std_logic lab=vss}
T {2x MR1, sources 2 uA} 2440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 860 0 0 {name=MFP W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 890 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 860 0 0 {name=l73 sig_type=std_logic lab=gp}
C {lab_pin.sym} 420 830 0 1 {name=l74 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 860 0 1 {name=l75 sig_type=std_logic lab=vcm}
T {2x MR4, sinks 2 uA} 340 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 860 0 0 {name=MSU1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 890 0 1 {name=l76 sig_type=std_logic lab=su}
C {lab_pin.sym} 800 860 0 0 {name=l77 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 840 830 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 860 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {gates the pull-up off asleep} 760 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 860 0 0 {name=MSU2 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 890 0 1 {name=l80 sig_type=std_logic lab=st}
C {lab_pin.sym} 1220 860 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 830 0 1 {name=l82 sig_type=std_logic lab=su}
C {lab_pin.sym} 1260 860 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {weak pull-up, tens of nA} 1180 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 860 0 0 {name=MST1 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 830 0 1 {name=l84 sig_type=std_logic lab=st}
C {lab_pin.sym} 1640 860 0 0 {name=l85 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1680 890 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 860 0 1 {name=l87 sig_type=std_logic lab=vss}
T {1 uA beats the pull-up} 1600 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 860 0 0 {name=MST2 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 830 0 1 {name=l88 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2060 860 0 0 {name=l89 sig_type=std_logic lab=st}
C {lab_pin.sym} 2100 890 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 860 0 1 {name=l91 sig_type=std_logic lab=vss}
T {weak kick avoids overshoot} 2020 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 860 0 0 {name=MSTR W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 830 0 1 {name=l92 sig_type=std_logic lab=st}
C {lab_pin.sym} 2480 860 0 0 {name=l93 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2520 890 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 860 0 1 {name=l95 sig_type=std_logic lab=vss}
T {holds kick off asleep} 2440 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1120 0 0 {name=MPPD1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1150 0 1 {name=l96 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 380 1120 0 0 {name=l97 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 420 1090 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1120 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {minimum logic} 340 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1120 0 0 {name=MNPD1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1090 0 1 {name=l100 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 800 1120 0 0 {name=l101 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 840 1150 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1120 0 1 {name=l103 sig_type=std_logic lab=vss}
T {minimum logic} 760 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1120 0 0 {name=MPPD2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1150 0 1 {name=l104 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 1220 1120 0 0 {name=l105 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1260 1090 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1120 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {minimum logic} 1180 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1120 0 0 {name=MNPD2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1090 0 1 {name=l108 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 1640 1120 0 0 {name=l109 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1680 1150 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1120 0 1 {name=l111 sig_type=std_logic lab=vss}
T {minimum logic} 1600 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1120 0 0 {name=MPP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1150 0 1 {name=l112 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2060 1120 0 0 {name=l113 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 2100 1090 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 1120 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {holds PMOS mirror off} 2020 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1120 0 0 {name=MPN W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1090 0 1 {name=l116 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2480 1120 0 0 {name=l117 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2520 1150 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 1120 0 1 {name=l119 sig_type=std_logic lab=vss}
T {holds NMOS mirror off} 2440 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1380 0 0 {name=MPG W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1350 0 1 {name=l120 sig_type=std_logic lab=g}
C {lab_pin.sym} 380 1380 0 0 {name=l121 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 420 1410 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1380 0 1 {name=l123 sig_type=std_logic lab=vss}
T {holds follower off} 340 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1380 0 0 {name=MPV W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1350 0 1 {name=l124 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 800 1380 0 0 {name=l125 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 840 1410 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1380 0 1 {name=l127 sig_type=std_logic lab=vss}
T {pulls vcm to vss asleep} 760 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1380 0 0 {name=MPQ W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1350 0 1 {name=l128 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1220 1380 0 0 {name=l129 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1260 1410 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1380 0 1 {name=l131 sig_type=std_logic lab=vss}
T {low, so MR4 drain never forward biases} 1180 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1380 0 0 {name=MTI1 W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1410 0 1 {name=l132 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1640 1380 0 0 {name=l133 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1680 1350 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 1380 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {long L, small current for CT1} 1600 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1380 0 0 {name=CT1 model=cap_mim_m3_1 W=17.7 L=17.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 1350 0 1 {name=l136 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2080 1410 0 1 {name=l137 sig_type=std_logic lab=vss}
T {sets rdy delay} 2020 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1380 0 0 {name=MTR1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1350 0 1 {name=l138 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2480 1380 0 0 {name=l139 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2520 1410 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 1380 0 1 {name=l141 sig_type=std_logic lab=vss}
T {empties CT1 asleep} 2440 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1640 0 0 {name=MPTA1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l142 sig_type=std_logic lab=r1}
C {lab_pin.sym} 380 1640 0 0 {name=l143 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 1610 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1640 0 1 {name=l145 sig_type=std_logic lab=vdd}
T {long L limits crowbar current} 340 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1640 0 0 {name=MNTA1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1610 0 1 {name=l146 sig_type=std_logic lab=r1}
C {lab_pin.sym} 800 1640 0 0 {name=l147 sig_type=std_logic lab=t1}
C {lab_pin.sym} 840 1670 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1640 0 1 {name=l149 sig_type=std_logic lab=vss}
T {long L limits crowbar current} 760 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1640 0 0 {name=MPTB1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1670 0 1 {name=l150 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 1220 1640 0 0 {name=l151 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1260 1610 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1640 0 1 {name=l153 sig_type=std_logic lab=vdd}
T {minimum logic} 1180 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1640 0 0 {name=MNTB1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1610 0 1 {name=l154 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 1640 1640 0 0 {name=l155 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1680 1670 0 1 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1640 0 1 {name=l157 sig_type=std_logic lab=vss}
T {minimum logic} 1600 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1640 0 0 {name=MTI2 W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1670 0 1 {name=l158 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2060 1640 0 0 {name=l159 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2100 1610 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 1640 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {long L, small current for CT2} 2020 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1640 0 0 {name=CT2 model=cap_mim_m3_1 W=16.9 L=16.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 1610 0 1 {name=l162 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2500 1670 0 1 {name=l163 sig_type=std_logic lab=vss}
T {sets servo interval after rdy} 2440 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1900 0 0 {name=MTR2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1870 0 1 {name=l164 sig_type=std_logic lab=t2}
C {lab_pin.sym} 380 1900 0 0 {name=l165 sig_type=std_logic lab=r1}
C {lab_pin.sym} 420 1930 0 1 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1900 0 1 {name=l167 sig_type=std_logic lab=vss}
T {empties CT2 until rdy} 340 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1900 0 0 {name=MPTA2 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1930 0 1 {name=l168 sig_type=std_logic lab=r2}
C {lab_pin.sym} 800 1900 0 0 {name=l169 sig_type=std_logic lab=t2}
C {lab_pin.sym} 840 1870 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 1900 0 1 {name=l171 sig_type=std_logic lab=vdd}
T {long L limits crowbar current} 760 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1900 0 0 {name=MNTA2 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1870 0 1 {name=l172 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1220 1900 0 0 {name=l173 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1260 1930 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1900 0 1 {name=l175 sig_type=std_logic lab=vss}
T {long L limits crowbar current} 1180 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1900 0 0 {name=MPTB2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1930 0 1 {name=l176 sig_type=std_logic lab=trimmed}
C {lab_pin.sym} 1640 1900 0 0 {name=l177 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1680 1870 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 1900 0 1 {name=l179 sig_type=std_logic lab=vdd}
T {minimum logic} 1600 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1900 0 0 {name=MNTB2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1870 0 1 {name=l180 sig_type=std_logic lab=trimmed}
C {lab_pin.sym} 2060 1900 0 0 {name=l181 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2100 1930 0 1 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1900 0 1 {name=l183 sig_type=std_logic lab=vss}
T {minimum logic} 2020 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 2160 0 0 {name=MTI3 W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 2190 0 1 {name=l601 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2060 2160 0 0 {name=l602 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2100 2130 0 1 {name=l603 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 2160 0 1 {name=l604 sig_type=std_logic lab=vdd}
T {long L, small current for CT3} 2020 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 2160 0 0 {name=CT3 model=cap_mim_m3_1 W=16.9 L=16.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 2130 0 1 {name=l605 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2500 2190 0 1 {name=l606 sig_type=std_logic lab=vss}
T {sets reset time after trimmed} 2440 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2420 0 0 {name=MTR3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2390 0 1 {name=l607 sig_type=std_logic lab=t3}
C {lab_pin.sym} 380 2420 0 0 {name=l608 sig_type=std_logic lab=r2}
C {lab_pin.sym} 420 2450 0 1 {name=l609 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2420 0 1 {name=l610 sig_type=std_logic lab=vss}
T {empties CT3 until trimmed} 340 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2420 0 0 {name=MPTA3 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 2450 0 1 {name=l611 sig_type=std_logic lab=r3}
C {lab_pin.sym} 800 2420 0 0 {name=l612 sig_type=std_logic lab=t3}
C {lab_pin.sym} 840 2390 0 1 {name=l613 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 2420 0 1 {name=l614 sig_type=std_logic lab=vdd}
T {long L limits crowbar current} 760 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2420 0 0 {name=MNTA3 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2390 0 1 {name=l615 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1220 2420 0 0 {name=l616 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1260 2450 0 1 {name=l617 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 2420 0 1 {name=l618 sig_type=std_logic lab=vss}
T {long L limits crowbar current} 1180 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 2420 0 0 {name=MPTB3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2450 0 1 {name=l619 sig_type=std_logic lab=run}
C {lab_pin.sym} 1640 2420 0 0 {name=l620 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1680 2390 0 1 {name=l621 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 2420 0 1 {name=l622 sig_type=std_logic lab=vdd}
T {minimum logic} 1600 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2420 0 0 {name=MNTB3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 2390 0 1 {name=l623 sig_type=std_logic lab=run}
C {lab_pin.sym} 2060 2420 0 0 {name=l624 sig_type=std_logic lab=r3}
C {lab_pin.sym} 2100 2450 0 1 {name=l625 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 2420 0 1 {name=l626 sig_type=std_logic lab=vss}
T {minimum logic} 2020 2470 0 0 0.2 0.2 {}
