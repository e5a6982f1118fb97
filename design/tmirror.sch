v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------} 0 -200 0 0 0.5 0.5 {}
T {tmirror.sch  test current mirror, 0.5 uA per half} 0 -170 0 0 0.5 0.5 {}
T {--------------------------------------------------------} 0 -140 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=pda}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=pdk}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=tinj}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=test_en}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=pd_n}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=tn}
C {devices/ipin.sym} -400 180 0 0 {name=p7 lab=tnc}
C {devices/ipin.sym} -400 210 0 0 {name=p8 lab=tp}
C {devices/ipin.sym} -400 240 0 0 {name=p9 lab=tpc}
C {devices/iopin.sym} -400 270 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 300 0 0 {name=p11 lab=vss}
T {enable and steering} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=Menana
W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l1 lab=enable_b}
C {devices/lab_pin.sym} 80 60 0 0 {name=l2 lab=test_en}
C {devices/lab_pin.sym} 120 90 0 1 {name=l3 lab=ena_mid}
C {devices/lab_pin.sym} 120 60 0 1 {name=l4 lab=vss}
T {nand2} 210 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=Menanb
W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 1 {name=l5 lab=ena_mid}
C {devices/lab_pin.sym} 500 60 0 0 {name=l6 lab=pd_n}
C {devices/lab_pin.sym} 540 90 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 540 60 0 1 {name=l8 lab=vss}
T {nand2} 630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 60 0 0 {name=Menapa
W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 90 0 1 {name=l9 lab=enable_b}
C {devices/lab_pin.sym} 920 60 0 0 {name=l10 lab=test_en}
C {devices/lab_pin.sym} 960 30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 960 60 0 1 {name=l12 lab=vdd}
T {nand2} 1050 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 60 0 0 {name=Menapb
W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 90 0 1 {name=l13 lab=enable_b}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l14 lab=pd_n}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1380 60 0 1 {name=l16 lab=vdd}
T {nand2} 1470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 60 0 0 {name=Menain
W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l17 lab=enable}
C {devices/lab_pin.sym} 1760 60 0 0 {name=l18 lab=enable_b}
C {devices/lab_pin.sym} 1800 90 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1800 60 0 1 {name=l20 lab=vss}
T {minimum logic inverter} 1890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 60 0 0 {name=Menaip
W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 90 0 1 {name=l21 lab=enable}
C {devices/lab_pin.sym} 2180 60 0 0 {name=l22 lab=enable_b}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2220 60 0 1 {name=l24 lab=vdd}
T {minimum logic inverter} 2310 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 60 0 0 {name=Mtinjin
W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 30 0 1 {name=l25 lab=tinj_b}
C {devices/lab_pin.sym} 2600 60 0 0 {name=l26 lab=tinj}
C {devices/lab_pin.sym} 2640 90 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2640 60 0 1 {name=l28 lab=vss}
T {minimum logic inverter} 2730 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 60 0 0 {name=Mtinjip
W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 90 0 1 {name=l29 lab=tinj_b}
C {devices/lab_pin.sym} 3020 60 0 0 {name=l30 lab=tinj}
C {devices/lab_pin.sym} 3060 30 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 3060 60 0 1 {name=l32 lab=vdd}
T {minimum logic inverter} 3150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=Monnna
W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 1 {name=l33 lab=on_b}
C {devices/lab_pin.sym} 80 320 0 0 {name=l34 lab=enable}
C {devices/lab_pin.sym} 120 350 0 1 {name=l35 lab=onn_mid}
C {devices/lab_pin.sym} 120 320 0 1 {name=l36 lab=vss}
T {nand2} 210 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=Monnnb
W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 1 {name=l37 lab=onn_mid}
C {devices/lab_pin.sym} 500 320 0 0 {name=l38 lab=tinj}
C {devices/lab_pin.sym} 540 350 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 540 320 0 1 {name=l40 lab=vss}
T {nand2} 630 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 320 0 0 {name=Monnpa
W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 350 0 1 {name=l41 lab=on_b}
C {devices/lab_pin.sym} 920 320 0 0 {name=l42 lab=enable}
C {devices/lab_pin.sym} 960 290 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 960 320 0 1 {name=l44 lab=vdd}
T {nand2} 1050 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 320 0 0 {name=Monnpb
W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 350 0 1 {name=l45 lab=on_b}
C {devices/lab_pin.sym} 1340 320 0 0 {name=l46 lab=tinj}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1380 320 0 1 {name=l48 lab=vdd}
T {nand2} 1470 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 320 0 0 {name=Monnin
W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 290 0 1 {name=l49 lab=on}
C {devices/lab_pin.sym} 1760 320 0 0 {name=l50 lab=on_b}
C {devices/lab_pin.sym} 1800 350 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1800 320 0 1 {name=l52 lab=vss}
T {minimum logic inverter} 1890 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 320 0 0 {name=Monnip
W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 350 0 1 {name=l53 lab=on}
C {devices/lab_pin.sym} 2180 320 0 0 {name=l54 lab=on_b}
C {devices/lab_pin.sym} 2220 290 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2220 320 0 1 {name=l56 lab=vdd}
T {minimum logic inverter} 2310 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 320 0 0 {name=Mdmpna
W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 290 0 1 {name=l57 lab=dump_b}
C {devices/lab_pin.sym} 2600 320 0 0 {name=l58 lab=enable}
C {devices/lab_pin.sym} 2640 350 0 1 {name=l59 lab=dmp_mid}
C {devices/lab_pin.sym} 2640 320 0 1 {name=l60 lab=vss}
T {nand2} 2730 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 320 0 0 {name=Mdmpnb
W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 290 0 1 {name=l61 lab=dmp_mid}
C {devices/lab_pin.sym} 3020 320 0 0 {name=l62 lab=tinj_b}
C {devices/lab_pin.sym} 3060 350 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 3060 320 0 1 {name=l64 lab=vss}
T {nand2} 3150 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 580 0 0 {name=Mdmppa
W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 610 0 1 {name=l65 lab=dump_b}
C {devices/lab_pin.sym} 80 580 0 0 {name=l66 lab=enable}
C {devices/lab_pin.sym} 120 550 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 120 580 0 1 {name=l68 lab=vdd}
T {nand2} 210 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 580 0 0 {name=Mdmppb
W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 1 {name=l69 lab=dump_b}
C {devices/lab_pin.sym} 500 580 0 0 {name=l70 lab=tinj_b}
C {devices/lab_pin.sym} 540 550 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 540 580 0 1 {name=l72 lab=vdd}
T {nand2} 630 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 580 0 0 {name=Mdmpin
W=0.42 L=0.15 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 550 0 1 {name=l73 lab=dump}
C {devices/lab_pin.sym} 920 580 0 0 {name=l74 lab=dump_b}
C {devices/lab_pin.sym} 960 610 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 960 580 0 1 {name=l76 lab=vss}
T {minimum logic inverter} 1050 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 580 0 0 {name=Mdmpip
W=0.84 L=0.15 nf=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 610 0 1 {name=l77 lab=dump}
C {devices/lab_pin.sym} 1340 580 0 0 {name=l78 lab=dump_b}
C {devices/lab_pin.sym} 1380 550 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1380 580 0 1 {name=l80 lab=vdd}
T {minimum logic inverter} 1470 560 0 0 0.2 0.2 {}
T {N half, sinks at pdk} 0 980 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=Mnm
W=0.5 L=20 nf=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l81 lab=n_drain}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l82 lab=tn}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l84 lab=vss}
T {DAC half unit, 0.5 uA by ratio} 210 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=Mnc
W=4 L=1 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l85 lab=n_casc}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l86 lab=tnc}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l87 lab=n_drain}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l88 lab=vss}
T {same cascode as the DAC units} 630 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1100 0 0 {name=Mns
W=0.42 L=1 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1070 0 1 {name=l89 lab=n_stack}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l90 lab=on}
C {devices/lab_pin.sym} 960 1130 0 1 {name=l91 lab=n_casc}
C {devices/lab_pin.sym} 960 1100 0 1 {name=l92 lab=vss}
T {stacked off switch for low leakage} 1050 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1100 0 0 {name=Mns2
W=0.42 L=1 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l93 lab=pdk}
C {devices/lab_pin.sym} 1340 1100 0 0 {name=l94 lab=on}
C {devices/lab_pin.sym} 1380 1130 0 1 {name=l95 lab=n_stack}
C {devices/lab_pin.sym} 1380 1100 0 1 {name=l96 lab=vss}
T {stacked off switch for low leakage} 1470 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1100 0 0 {name=Mnd
W=0.42 L=0.5 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1070 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1760 1100 0 0 {name=l98 lab=dump}
C {devices/lab_pin.sym} 1800 1130 0 1 {name=l99 lab=n_casc}
C {devices/lab_pin.sym} 1800 1100 0 1 {name=l100 lab=vss}
T {dumps the current so tinj does not kick tn} 1890 1080 0 0 0.2 0.2 {}
T {P half, sources into pda} 0 1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1620 0 0 {name=Mpm
W=2 L=10 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1650 0 1 {name=l101 lab=p_drain}
C {devices/lab_pin.sym} 80 1620 0 0 {name=l102 lab=tp}
C {devices/lab_pin.sym} 120 1590 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 120 1620 0 1 {name=l104 lab=vdd}
T {DAC half unit, 0.5 uA by ratio} 210 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1620 0 0 {name=Mps
W=2 L=0.5 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1650 0 1 {name=l105 lab=p_switch}
C {devices/lab_pin.sym} 500 1620 0 0 {name=l106 lab=enable_b}
C {devices/lab_pin.sym} 540 1590 0 1 {name=l107 lab=p_drain}
C {devices/lab_pin.sym} 540 1620 0 1 {name=l108 lab=vdd}
T {switch below the mirror as in the DAC} 630 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1620 0 0 {name=Mpc
W=16 L=2 nf=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 1650 0 1 {name=l109 lab=p_casc}
C {devices/lab_pin.sym} 920 1620 0 0 {name=l110 lab=tpc}
C {devices/lab_pin.sym} 960 1590 0 1 {name=l111 lab=p_switch}
C {devices/lab_pin.sym} 960 1620 0 1 {name=l112 lab=vdd}
T {same cascode as the DAC units} 1050 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1620 0 0 {name=Mps2
W=0.42 L=1 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1650 0 1 {name=l113 lab=pda}
C {devices/lab_pin.sym} 1340 1620 0 0 {name=l114 lab=on_b}
C {devices/lab_pin.sym} 1380 1590 0 1 {name=l115 lab=p_casc}
C {devices/lab_pin.sym} 1380 1620 0 1 {name=l116 lab=vdd}
T {output switch, long for low leakage} 1470 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1620 0 0 {name=Mpd
W=0.42 L=0.5 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1650 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1760 1620 0 0 {name=l118 lab=dump_b}
C {devices/lab_pin.sym} 1800 1590 0 1 {name=l119 lab=p_casc}
C {devices/lab_pin.sym} 1800 1620 0 1 {name=l120 lab=vdd}
T {dumps the current so tinj does not kick tp} 1890 1600 0 0 0.2 0.2 {}
