v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* tmirror.sch  test current mirror, 0.5 uA per half
* ------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N -260 -260 -200 -260 {}
N -260 -220 -200 -220 {}
N -260 -180 -200 -180 {}
N 20 -330 20 -370 {}
N 20 -370 200 -370 {}
N 200 -370 440 -370 {}
N 200 -330 200 -370 {}
N 440 -330 440 -370 {}
N 200 -60 200 -30 {}
N 200 -30 440 -30 {}
N 440 -150 440 -30 {}
N 20 -270 20 -240 {}
N 20 -240 200 -240 {}
N 200 -270 200 -240 {}
N 200 -240 200 -210 {}
N 200 -150 200 -120 {}
N -20 -300 -40 -300 {}
N -40 -300 -40 -180 {}
N -40 -180 140 -180 {}
N 140 -180 160 -180 {}
N 200 -240 300 -240 {}
N 300 -240 400 -240 {}
N 400 -300 400 -240 {}
N 400 -240 400 -180 {}
N 440 -270 440 -240 {}
N 440 -240 440 -210 {}
N 440 -240 520 -240 {}
N 300 -240 300 -200 {}
N 780 -330 780 -370 {}
N 780 -150 780 -30 {}
N 740 -300 740 -240 {}
N 740 -240 740 -180 {}
N 740 -240 700 -240 {}
N 780 -270 780 -240 {}
N 780 -240 780 -210 {}
N 780 -240 860 -240 {}
N 20 120 20 80 {}
N 20 80 200 80 {}
N 200 80 440 80 {}
N 200 120 200 80 {}
N 440 120 440 80 {}
N 200 390 200 420 {}
N 200 420 440 420 {}
N 440 300 440 420 {}
N 20 180 20 210 {}
N 20 210 200 210 {}
N 200 180 200 210 {}
N 200 210 200 240 {}
N 200 300 200 330 {}
N -20 150 -40 150 {}
N -40 150 -40 270 {}
N -40 270 140 270 {}
N 140 270 160 270 {}
N 200 210 300 210 {}
N 300 210 400 210 {}
N 400 150 400 210 {}
N 400 210 400 270 {}
N 440 180 440 210 {}
N 440 210 440 240 {}
N 440 210 520 210 {}
N 300 210 300 250 {}
N 20 570 20 530 {}
N 20 530 200 530 {}
N 200 530 440 530 {}
N 200 570 200 530 {}
N 440 570 440 530 {}
N 200 840 200 870 {}
N 200 870 440 870 {}
N 440 750 440 870 {}
N 20 630 20 660 {}
N 20 660 200 660 {}
N 200 630 200 660 {}
N 200 660 200 690 {}
N 200 750 200 780 {}
N -20 600 -40 600 {}
N -40 600 -40 720 {}
N -40 720 140 720 {}
N 140 720 160 720 {}
N 200 660 300 660 {}
N 300 660 400 660 {}
N 400 600 400 660 {}
N 400 660 400 720 {}
N 440 630 440 660 {}
N 440 660 440 690 {}
N 440 660 520 660 {}
N 300 660 300 700 {}
N 1400 -400 1560 -400 {}
N 1560 -400 1720 -400 {}
N 1720 -400 1880 -400 {}
N 1880 -400 2760 -400 {}
N 1400 -220 1560 -220 {}
N 1560 -220 1720 -220 {}
N 1720 -220 1880 -220 {}
N 1400 -100 1560 -100 {}
N 1560 -100 1640 -100 {}
N 1640 -100 1720 -100 {}
N 1720 -100 1880 -100 {}
N 1400 -310 1400 -400 {}
N 1400 -250 1400 -220 {}
N 1560 -310 1560 -400 {}
N 1560 -250 1560 -220 {}
N 1720 -310 1720 -400 {}
N 1720 -250 1720 -220 {}
N 1880 -310 1880 -400 {}
N 1880 -250 1880 -220 {}
N 1400 -190 1400 -220 {}
N 1400 -130 1400 -100 {}
N 1560 -190 1560 -220 {}
N 1560 -130 1560 -100 {}
N 1720 -190 1720 -220 {}
N 1720 -130 1720 -100 {}
N 1880 -190 1880 -220 {}
N 1880 -130 1880 -100 {}
N 1440 -280 1480 -280 {}
N 1480 -280 1520 -280 {}
N 1440 -160 1480 -160 {}
N 1480 -160 1520 -160 {}
N 1480 -360 1480 -280 {}
N 1480 -280 1480 -160 {}
N 1760 -280 1800 -280 {}
N 1800 -280 1840 -280 {}
N 1760 -160 1800 -160 {}
N 1800 -160 1840 -160 {}
N 1800 -360 1800 -280 {}
N 1800 -280 1800 -160 {}
N 1160 -360 1480 -360 {}
N 1480 -360 1800 -360 {}
N 1640 -100 1640 -60 {}
N 1640 0 1640 40 {}
N 1160 70 1600 70 {}
N 1640 100 1640 130 {}
N 1640 130 1800 130 {}
N 1640 130 1640 160 {}
N 1800 130 1800 160 {}
N 1800 220 1800 250 {}
N 1800 250 2760 250 {}
N 2760 330 2300 330 {}
N 2300 390 2300 420 {}
N 2300 480 2300 510 {}
N 2300 510 2500 510 {}
N 2500 480 2500 510 {}
N 2300 510 2300 540 {}
N 1160 570 2260 570 {}
N 2300 600 2300 630 {}
N 2220 630 2300 630 {}
N 2300 630 2380 630 {}
N 2220 660 2220 630 {}
N 2220 720 2220 750 {}
N 2380 660 2380 630 {}
N 2380 720 2380 750 {}
N 2220 750 2380 750 {}
N 2220 780 2220 750 {}
N 2220 840 2220 880 {}
N 2380 780 2380 750 {}
N 2380 840 2380 880 {}
N 2220 880 2380 880 {}
N 2380 880 2760 880 {}
N 2260 690 2300 690 {}
N 2300 690 2340 690 {}
N 2260 810 2300 810 {}
N 2300 810 2340 810 {}
N 2300 690 2300 810 {}
N 2300 810 2300 860 {}
N 2300 860 1160 860 {}
C {devices/iopin.sym} 2760 250 0 0 {name=p8 lab=pda}
C {devices/iopin.sym} 2760 330 0 0 {name=p9 lab=pdk}
C {devices/ipin.sym} -260 -180 0 0 {name=p3 lab=tinj}
C {devices/ipin.sym} -260 -260 0 0 {name=p1 lab=test_en}
C {devices/ipin.sym} -260 -220 0 0 {name=p2 lab=pd_n}
C {devices/ipin.sym} 1160 860 0 0 {name=p7 lab=tn}
C {devices/ipin.sym} 1160 570 0 0 {name=p6 lab=tnc}
C {devices/ipin.sym} 1160 -360 0 0 {name=p4 lab=tp}
C {devices/ipin.sym} 1160 70 0 0 {name=p5 lab=tpc}
C {devices/iopin.sym} 2760 -400 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 2760 880 0 0 {name=p11 lab=vss}
C {devices/lab_pin.sym} -200 -260 0 1 {name=l1 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} -200 -220 0 1 {name=l2 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} -200 -180 0 1 {name=l3 sig_type=std_logic lab=tinj}
T {enable logic} -260 -520 0 0 0.5 0.5 {}
T {enable = test_en and pd_n} -40 -430 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -180 0 0 {name=Menana W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -90 0 0 {name=Menanb W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Menapa W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -300 0 0 {name=Menapb W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -180 0 0 {name=Menain W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=Menaip W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size logic} -40 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 -370 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -300 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -180 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -90 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -180 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l12 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 160 -300 0 0 {name=l13 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 160 -90 0 0 {name=l14 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 520 -240 0 1 {name=l15 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 300 -200 0 1 {name=l16 sig_type=std_logic lab=enable_b}
C {sky130_fd_pr/nfet_01v8.sym} 760 -180 0 0 {name=Mtinjin W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -300 0 0 {name=Mtinjip W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tinj inverter} 700 -430 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 780 -370 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -180 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -240 0 0 {name=l21 sig_type=std_logic lab=tinj}
C {devices/lab_pin.sym} 860 -240 0 1 {name=l22 sig_type=std_logic lab=tinj_b}
T {on = enable and tinj} -40 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 270 0 0 {name=Monnna W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 360 0 0 {name=Monnnb W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=Monnpa W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 150 0 0 {name=Monnpb W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 270 0 0 {name=Monnin W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 150 0 0 {name=Monnip W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size logic} -40 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 80 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 420 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 150 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 150 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 270 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 360 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 270 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 150 0 0 {name=l31 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 160 150 0 0 {name=l32 sig_type=std_logic lab=tinj}
C {devices/lab_pin.sym} 160 360 0 0 {name=l33 sig_type=std_logic lab=tinj}
C {devices/lab_pin.sym} 520 210 0 1 {name=l34 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 300 250 0 1 {name=l35 sig_type=std_logic lab=on_b}
T {dump = enable and not tinj} -40 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 720 0 0 {name=Mdmpna W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 810 0 0 {name=Mdmpnb W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mdmppa W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 600 0 0 {name=Mdmppb W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 720 0 0 {name=Mdmpin W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 600 0 0 {name=Mdmpip W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size logic} -40 890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 530 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 870 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 600 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 600 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 720 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 810 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 720 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 600 0 0 {name=l44 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 160 600 0 0 {name=l45 sig_type=std_logic lab=tinj_b}
C {devices/lab_pin.sym} 160 810 0 0 {name=l46 sig_type=std_logic lab=tinj_b}
C {devices/lab_pin.sym} 520 660 0 1 {name=l47 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 300 700 0 1 {name=l48 sig_type=std_logic lab=dump_b}
T {P half, sources into pda} 1360 -640 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -280 0 1 {name=Mpm1 W=2 L=19.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -280 0 0 {name=Mpm2 W=2 L=19.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -280 0 1 {name=Mpm3 W=2 L=19.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -280 0 0 {name=Mpm4 W=2 L=19.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -160 0 1 {name=Mpm5 W=2 L=19.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -160 0 0 {name=Mpm6 W=2 L=19.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -160 0 1 {name=Mpm7 W=2 L=19.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -160 0 0 {name=Mpm8 W=2 L=19.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {eight units W=2 L=19.5, two high by four wide, in common centroid} 1360 -570 0 0 0.2 0.2 {}
T {L is trimmed from 20 because a two-high stack of L=20 units carries about} 1360 -550 0 0 0.2 0.2 {}
T {2.6 % less than the W=2 L=10 reference unit that it copies} 1360 -530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -280 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 -280 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -280 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -280 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -160 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 -160 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -160 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -160 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -30 0 0 {name=Mps W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l57 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 1640 -30 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {enable switch, reference density} 1700 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 70 0 0 {name=Mpc W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1640 70 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {cascode, reference density} 1700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 190 0 0 {name=Mpd W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 190 0 0 {name=l60 sig_type=std_logic lab=dump_b}
C {devices/lab_pin.sym} 1640 190 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1640 220 0 0 {name=l62 sig_type=std_logic lab=vss}
T {dump while tinj is low} 1560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 190 0 0 {name=Mps2 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 190 0 0 {name=l63 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 1800 190 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {output switch, long for low leakage} 1840 160 0 0 0.2 0.2 {}
T {N half, sinks at pdk} 2120 290 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 360 0 0 {name=Mns2 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 360 0 0 {name=l65 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2300 360 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2280 450 0 0 {name=Mns W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 450 0 0 {name=l67 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2300 450 0 1 {name=l68 sig_type=std_logic lab=vss}
T {stacked off switch, long for low leakage} 1960 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 450 0 1 {name=Mnd W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 420 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 450 0 1 {name=l70 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2500 450 0 0 {name=l71 sig_type=std_logic lab=vss}
T {dump while tinj is low} 2580 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 570 0 0 {name=Mnc W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 570 0 1 {name=l72 sig_type=std_logic lab=vss}
T {same cascode as the DAC units} 2360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 690 0 1 {name=Mnm1 W=0.5 L=19.7 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 690 0 0 {name=Mnm2 W=0.5 L=19.7 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 810 0 1 {name=Mnm3 W=0.5 L=19.7 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 810 0 0 {name=Mnm4 W=0.5 L=19.7 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 690 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 690 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 810 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 810 0 1 {name=l76 sig_type=std_logic lab=vss}
T {four units W=0.5 L=19.7, two high by two wide} 2500 680 0 0 0.2 0.2 {}
T {L is trimmed from 20 because a two-high stack of} 2500 700 0 0 0.2 0.2 {}
T {DAC half units carries 1.7 % less than one unit} 2500 720 0 0 0.2 0.2 {}
