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
N -1400 50 -1400 0 {}
N -1400 790 -1400 1000 {}
N -1400 110 -1400 400 {}
N -1400 400 -1400 730 {}
N -1440 80 -1440 400 {}
N -1440 400 -1440 760 {}
N -1600 400 -1440 400 {}
N -1200 50 -1200 0 {}
N -1200 790 -1200 1000 {}
N -1200 110 -1200 400 {}
N -1200 400 -1200 730 {}
N -1240 80 -1240 400 {}
N -1240 400 -1240 760 {}
N -1400 400 -1320 400 {}
N -1320 400 -1240 400 {}
N -1320 400 -1320 900 {}
N -1200 400 -1120 400 {}
N -900 50 -900 0 {}
N -900 110 -900 220 {}
N -900 280 -900 500 {}
N -900 500 -900 680 {}
N -900 680 -900 730 {}
N -900 680 -740 680 {}
N -740 680 -740 730 {}
N -900 500 -600 500 {}
N -600 500 -600 760 {}
N -600 760 -560 760 {}
N -900 790 -900 1000 {}
N -740 790 -740 1000 {}
N -520 790 -520 1000 {}
N -100 50 -100 0 {}
N 200 50 200 0 {}
N 360 50 360 0 {}
N -60 80 60 80 {}
N 60 80 160 80 {}
N 60 80 60 150 {}
N 60 150 200 150 {}
N 360 110 360 150 {}
N 360 150 200 150 {}
N -100 790 -100 1000 {}
N -300 790 -300 1000 {}
N 160 760 160 680 {}
N 200 790 200 840 {}
N 320 760 320 680 {}
N 360 790 360 840 {}
N 480 760 480 680 {}
N 520 790 520 840 {}
N 640 760 640 680 {}
N 680 790 680 840 {}
N -100 110 -100 680 {}
N -100 680 -100 730 {}
N -300 730 -300 680 {}
N -300 680 -100 680 {}
N -100 680 0 680 {}
N 0 680 160 680 {}
N 160 680 320 680 {}
N 320 680 480 680 {}
N 480 680 640 680 {}
N -60 760 0 760 {}
N 0 760 0 680 {}
N -300 680 -360 680 {}
N 200 110 200 150 {}
N 200 150 200 560 {}
N 200 560 200 600 {}
N 200 600 200 730 {}
N 200 600 360 600 {}
N 360 600 520 600 {}
N 520 600 680 600 {}
N 680 600 740 600 {}
N 360 730 360 600 {}
N 520 730 520 600 {}
N 680 730 680 600 {}
N -520 730 -520 560 {}
N -520 560 200 560 {}
N 200 840 360 840 {}
N 360 840 520 840 {}
N 520 840 680 840 {}
N 680 840 840 840 {}
N 840 840 840 870 {}
N 840 930 840 1000 {}
N 1020 760 1020 680 {}
N 1060 790 1060 1000 {}
N 1060 730 1060 480 {}
N 1180 760 1180 680 {}
N 1220 790 1220 1000 {}
N 1220 730 1220 480 {}
N 1340 760 1340 680 {}
N 1380 790 1380 1000 {}
N 1380 730 1380 480 {}
N 640 680 1020 680 {}
N 1020 680 1180 680 {}
N 1180 680 1340 680 {}
N 1640 50 1640 0 {}
N 1640 790 1640 1000 {}
N 1640 110 1640 200 {}
N 1640 200 1640 250 {}
N 1640 250 1640 340 {}
N 1640 340 1640 370 {}
N 1600 400 1600 340 {}
N 1600 340 1640 340 {}
N 1640 430 1640 560 {}
N 1640 560 1640 700 {}
N 1640 700 1640 730 {}
N 1600 760 1600 700 {}
N 1600 700 1640 700 {}
N 1880 50 1880 0 {}
N 1880 850 1880 1000 {}
N 1880 110 1880 560 {}
N 1880 560 1880 590 {}
N 1640 560 1800 560 {}
N 1800 560 1880 560 {}
N 1800 560 1800 520 {}
N 1880 650 1880 680 {}
N 1880 680 1880 790 {}
N 1840 620 1840 680 {}
N 1840 680 1880 680 {}
N 2240 270 2240 0 {}
N 2240 650 2240 1000 {}
N 1640 200 2200 200 {}
N 2200 200 2200 300 {}
N 2240 330 2240 460 {}
N 2240 460 2240 590 {}
N 1880 680 2060 680 {}
N 2060 680 2160 680 {}
N 2160 680 2160 620 {}
N 2160 620 2200 620 {}
N 2240 460 2360 460 {}
N 2360 460 2480 460 {}
N 1700 790 1700 250 {}
N 1700 250 1640 250 {}
N 2060 790 2060 680 {}
N 2360 790 2360 460 {}
N 1700 850 1700 1000 {}
N 2060 850 2060 1000 {}
N 2360 850 2360 1000 {}
N 2700 50 2700 0 {}
N 2700 790 2700 1000 {}
N 2900 50 2900 0 {}
N 2660 80 2660 150 {}
N 2660 150 2700 150 {}
N 2700 110 2700 150 {}
N 2700 150 2700 400 {}
N 2700 400 2700 730 {}
N 2900 110 2900 150 {}
N 2900 150 2700 150 {}
N 2700 400 2760 400 {}
N 3100 50 3100 0 {}
N 3100 110 3100 300 {}
N 3100 300 3100 400 {}
N 3100 400 3100 490 {}
N 3100 550 3100 1000 {}
N 3260 730 3260 400 {}
N 3260 400 3100 400 {}
N 3260 790 3260 1000 {}
N 3440 80 3440 300 {}
N 3440 300 3440 760 {}
N 3100 300 3440 300 {}
N 3480 50 3480 0 {}
N 3480 790 3480 870 {}
N 3480 930 3480 1000 {}
N 3480 110 3480 400 {}
N 3580 50 3580 0 {}
N 3580 110 3580 400 {}
N 3480 400 3480 730 {}
N 3720 50 3720 0 {}
N 3720 790 3720 1000 {}
N 3680 80 3680 400 {}
N 3680 400 3680 760 {}
N 3480 400 3580 400 {}
N 3580 400 3680 400 {}
N 3580 400 3580 460 {}
N 3720 110 3720 400 {}
N 3720 400 3720 730 {}
N 3720 400 3820 400 {}
N 3900 50 3900 0 {}
N 3900 110 3900 300 {}
N 3900 300 3900 400 {}
N 3900 400 3900 490 {}
N 3900 550 3900 1000 {}
N 4060 730 4060 400 {}
N 4060 400 3900 400 {}
N 4060 790 4060 1000 {}
N 4240 80 4240 300 {}
N 4240 300 3900 300 {}
N 4280 50 4280 0 {}
N 4280 790 4280 1000 {}
N 4280 110 4280 400 {}
N 4280 400 4280 730 {}
N 4520 50 4520 0 {}
N 4520 790 4520 1000 {}
N 4480 80 4480 400 {}
N 4480 400 4480 760 {}
N 4280 400 4380 400 {}
N 4380 400 4480 400 {}
N 4380 400 4380 460 {}
N 4520 110 4520 400 {}
N 4520 400 4520 730 {}
N 4520 400 4620 400 {}
N 4700 50 4700 0 {}
N 4700 110 4700 300 {}
N 4700 300 4700 400 {}
N 4700 400 4700 490 {}
N 4700 550 4700 1000 {}
N 4860 730 4860 400 {}
N 4860 400 4700 400 {}
N 4860 790 4860 1000 {}
N 5040 80 5040 300 {}
N 5040 300 4700 300 {}
N 5080 50 5080 0 {}
N 5080 790 5080 1000 {}
N 5080 110 5080 400 {}
N 5080 400 5080 730 {}
N 5320 50 5320 0 {}
N 5320 790 5320 1000 {}
N 5280 80 5280 400 {}
N 5280 400 5280 760 {}
N 5080 400 5180 400 {}
N 5180 400 5280 400 {}
N 5320 110 5320 400 {}
N 5320 400 5320 730 {}
N 5320 400 5420 400 {}
N -1600 0 -1400 0 {}
N -1400 0 -1200 0 {}
N -1200 0 -900 0 {}
N -900 0 -100 0 {}
N -100 0 200 0 {}
N 200 0 360 0 {}
N 360 0 1640 0 {}
N 1640 0 1880 0 {}
N 1880 0 2240 0 {}
N 2240 0 2700 0 {}
N 2700 0 2900 0 {}
N 2900 0 3100 0 {}
N 3100 0 3480 0 {}
N 3480 0 3580 0 {}
N 3580 0 3720 0 {}
N 3720 0 3900 0 {}
N 3900 0 4280 0 {}
N 4280 0 4520 0 {}
N 4520 0 4700 0 {}
N 4700 0 5080 0 {}
N 5080 0 5320 0 {}
N -1600 1000 -1400 1000 {}
N -1400 1000 -1200 1000 {}
N -1200 1000 -900 1000 {}
N -900 1000 -740 1000 {}
N -740 1000 -520 1000 {}
N -520 1000 -300 1000 {}
N -300 1000 -100 1000 {}
N -100 1000 840 1000 {}
N 840 1000 1060 1000 {}
N 1060 1000 1220 1000 {}
N 1220 1000 1380 1000 {}
N 1380 1000 1640 1000 {}
N 1640 1000 1700 1000 {}
N 1700 1000 1880 1000 {}
N 1880 1000 2060 1000 {}
N 2060 1000 2240 1000 {}
N 2240 1000 2360 1000 {}
N 2360 1000 2700 1000 {}
N 2700 1000 3100 1000 {}
N 3100 1000 3260 1000 {}
N 3260 1000 3480 1000 {}
N 3480 1000 3720 1000 {}
N 3720 1000 3900 1000 {}
N 3900 1000 4060 1000 {}
N 4060 1000 4280 1000 {}
N 4280 1000 4520 1000 {}
N 4520 1000 4700 1000 {}
N 4700 1000 4860 1000 {}
N 4860 1000 5080 1000 {}
N 5080 1000 5320 1000 {}
N 5320 1000 5600 1000 {}
N 5600 1000 5760 1000 {}
N 5600 150 5600 270 {}
N 5600 330 5600 460 {}
N 5600 460 5600 490 {}
N 5600 550 5600 1000 {}
N 5600 460 5760 460 {}
N 5760 460 5760 730 {}
N 5760 790 5760 1000 {}
N 5760 460 5860 460 {}
C {ipin.sym} -1600 400 0 0 {name=p_pd_n lab=pd_n}
C {sky130_fd_pr/pfet_01v8.sym} -1420 80 0 0 {name=MPPD1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1420 760 0 0 {name=MNPD1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1400 80 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1400 760 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1220 80 0 0 {name=MPPD2 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1220 760 0 0 {name=MNPD2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1200 80 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1200 760 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1320 900 0 1 {name=l5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -1120 400 0 1 {name=l6 sig_type=std_logic lab=pdi}
T {L 0.35 stops the
ff_hot leakage} -1180 120 0 0 0.2 0.2 {}
T {power-down} -1400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -920 80 0 0 {name=MSU1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -920 250 0 0 {name=MSU2 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -920 760 0 0 {name=MST1 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -720 760 0 1 {name=MSTR W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -540 760 0 0 {name=MST2 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -940 80 0 0 {name=l7 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -940 250 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -940 760 0 0 {name=l9 sig_type=std_logic lab=nb}
C {lab_pin.sym} -700 760 0 1 {name=l10 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -900 80 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -900 250 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -900 760 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -740 760 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 760 0 1 {name=l15 sig_type=std_logic lab=vss}
T {gates the pull-up
off asleep} -870 130 0 0 0.2 0.2 {}
T {weak pull-up,
tens of nA} -870 290 0 0 0.2 0.2 {}
T {1 uA beats
the pull-up} -1050 820 0 0 0.2 0.2 {}
T {holds the kick
off asleep} -840 870 0 0 0.2 0.2 {}
T {weak kick avoids
overshoot} -510 810 0 0 0.2 0.2 {}
T {start-up} -960 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -80 80 0 1 {name=MP1 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 80 0 0 {name=MP2 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 80 0 1 {name=MPP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 80 0 1 {name=l16 sig_type=std_logic lab=pdi}
C {lab_pin.sym} -100 80 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 80 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 80 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -80 760 0 1 {name=MN1 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -320 760 0 0 {name=MPN W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 760 0 0 {name=MN2a W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 760 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 760 0 0 {name=MN2b W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 760 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 760 0 0 {name=MN2c W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 760 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 760 0 0 {name=MN2d W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 760 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -360 680 0 0 {name=l24 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 600 0 1 {name=l25 sig_type=std_logic lab=pb}
C {sky130_fd_pr/res_high_po.sym} 840 900 0 0 {name=RB W=0.69 L=127.285 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 900 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -340 760 0 0 {name=l27 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -100 760 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 760 0 1 {name=l29 sig_type=std_logic lab=vss}
T {long L for
supply rejection} -80 140 0 0 0.2 0.2 {}
T {holds the PMOS
mirror off asleep} 380 130 0 0 0.2 0.2 {}
T {holds the NMOS
mirror off asleep} -280 820 0 0 0.2 0.2 {}
T {K = 4: four separate units, one mismatch draw each} 200 850 0 0 0.2 0.2 {}
T {sets the 0.92 uA
unit current} 620 880 0 0 0.2 0.2 {}
T {beta multiplier} -200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 760 0 0 {name=MO1 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 1060 480 0 0 {name=p_ib_ota lab=ib_ota}
C {lab_pin.sym} 1060 760 0 1 {name=l30 sig_type=std_logic lab=vss}
T {4x, long L
holds 4 uA} 1090 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 760 0 0 {name=MO2 W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 1220 480 0 0 {name=p_ib_fcr lab=ib_fcr}
C {lab_pin.sym} 1220 760 0 1 {name=l31 sig_type=std_logic lab=vss}
T {2x, long L
holds 2 uA} 1250 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 760 0 0 {name=MO3 W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 1380 480 0 0 {name=p_ib_fci lab=ib_fci}
C {lab_pin.sym} 1380 760 0 1 {name=l32 sig_type=std_logic lab=vss}
T {2x, long L
holds 2 uA} 1410 810 0 0 0.2 0.2 {}
T {bias outputs} 1020 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 80 0 0 {name=MPR W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 400 0 0 {name=MR1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 760 0 0 {name=MR2 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 80 0 0 {name=l33 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1640 80 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 400 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 760 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1860 80 0 0 {name=MPR2 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 620 0 0 {name=MR4 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 820 0 0 {name=MSK W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 520 0 1 {name=l37 sig_type=std_logic lab=h}
C {lab_pin.sym} 1840 80 0 0 {name=l38 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1840 820 0 0 {name=l39 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1880 620 0 1 {name=l40 sig_type=std_logic lab=h}
C {lab_pin.sym} 1880 80 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 820 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 300 0 0 {name=MF W=40 L=1 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 620 0 0 {name=MFP W=40 L=1 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {opin.sym} 2480 460 0 0 {name=p_vcm lab=vcm}
C {lab_pin.sym} 2240 620 0 1 {name=l43 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2240 300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 820 0 1 {name=MPG W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 820 0 1 {name=MPQ W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 820 0 1 {name=MPV W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 820 0 1 {name=l45 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1700 820 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 820 0 1 {name=l47 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2060 820 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 820 0 1 {name=l49 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2360 820 0 0 {name=l50 sig_type=std_logic lab=vss}
T {1 uA into
the reference} 1670 130 0 0 0.2 0.2 {}
T {replica of
the follower} 1440 380 0 0 0.2 0.2 {}
T {Vgs sets vcm,
tracks the current} 1420 700 0 0 0.2 0.2 {}
T {returns the
current MR4 takes} 1910 130 0 0 0.2 0.2 {}
T {replica of the
sink follower} 1710 590 0 0 0.2 0.2 {}
T {1 uA through MR4} 1910 870 0 0 0.2 0.2 {}
T {10x MR1,
sources 10 uA} 2270 250 0 0 0.2 0.2 {}
T {10x MR4,
sinks 10 uA} 2270 560 0 0 0.2 0.2 {}
T {Pull-downs asleep: gp is held low so that the MR4 drain junction never forward biases.} 1780 1020 0 0 0.2 0.2 {}
T {10 uA keeps the output near 1.5 kOhm: the tie current
that flows until rdy must move vcm by 1 mV or less,
because vtie keeps that level through the servo.} 2280 700 0 0 0.2 0.2 {}
T {vcm buffer, class AB} 1600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2680 80 0 0 {name=MTP W=4 L=16 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2680 760 0 0 {name=MTN W=4 L=16 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2920 80 0 1 {name=MPPT W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 400 0 1 {name=l51 sig_type=std_logic lab=pt}
C {lab_pin.sym} 2660 760 0 0 {name=l52 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2940 80 0 1 {name=l53 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 2700 80 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 760 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 80 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {the gate charge of
MTI2 and MTI3 leaving
saturation lands on
pt, not on pb} 2500 140 0 0 0.2 0.2 {}
T {0.23 uA} 2730 810 0 0 0.2 0.2 {}
T {timer mirror} 2640 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 80 0 0 {name=MTI1 W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 520 0 0 {name=CT1 model=cap_mim_m3_1 W=17.7 L=17.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3240 760 0 0 {name=MTR1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 80 0 0 {name=l57 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3220 760 0 0 {name=l58 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 3100 80 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 760 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3460 80 0 0 {name=MPTA1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3460 760 0 0 {name=MNTA1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long L limits
crowbar current} 3510 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 3480 80 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 760 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 80 0 1 {name=MPTC1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 80 0 1 {name=l85 sig_type=std_logic lab=wdr}
C {lab_pin.sym} 3580 80 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3460 900 0 0 {name=MNTC1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 900 0 0 {name=l87 sig_type=std_logic lab=wdr}
C {lab_pin.sym} 3480 900 0 1 {name=l88 sig_type=std_logic lab=vss}
T {NAND: rdy waits for
both CT1 and wdr} 3510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 80 0 0 {name=MPTB1 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3700 760 0 0 {name=MNTB1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 460 0 1 {name=l63 sig_type=std_logic lab=r1}
C {opin.sym} 3820 400 0 0 {name=p_rdy lab=rdy}
C {lab_pin.sym} 3720 80 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720 760 0 1 {name=l65 sig_type=std_logic lab=vss}
T {L 0.35 keeps
leakage low} 3750 130 0 0 0.2 0.2 {}
T {rdy delay} 3120 600 0 0 0.2 0.2 {}
T {long L, small
current for CT1} 3130 130 0 0 0.2 0.2 {}
T {empties CT1} 3290 810 0 0 0.2 0.2 {}
T {timer 1: rdy} 3060 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3880 80 0 0 {name=MTI2 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 520 0 0 {name=CT2 model=cap_mim_m3_1 W=11.15 L=11.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4040 760 0 0 {name=MTR2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 80 0 0 {name=l66 sig_type=std_logic lab=pt}
C {lab_pin.sym} 4020 760 0 0 {name=l67 sig_type=std_logic lab=r1}
C {lab_pin.sym} 3900 80 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4060 760 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4260 80 0 0 {name=MPTA2 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4260 760 0 0 {name=MNTA2 W=0.5 L=4 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4240 760 0 0 {name=l70 sig_type=std_logic lab=nb}
T {lvt, trips at vdd - Vsg:
low at ss_cold and
high at ff_hot, to
offset the spread of
the current and CT2} 4310 130 0 0 0.2 0.2 {}
T {0.12 uA load} 4310 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 4280 80 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4280 760 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 80 0 0 {name=MPTB2 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4500 760 0 0 {name=MNTB2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 460 0 1 {name=l73 sig_type=std_logic lab=r2}
C {opin.sym} 4620 400 0 0 {name=p_trimmed lab=trimmed}
C {lab_pin.sym} 4520 80 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 760 0 1 {name=l75 sig_type=std_logic lab=vss}
T {L 0.35 keeps
leakage low} 4550 130 0 0 0.2 0.2 {}
T {servo interval
after rdy} 3920 600 0 0 0.2 0.2 {}
T {long L, small
current for CT2} 3930 130 0 0 0.2 0.2 {}
T {empties CT2} 4090 810 0 0 0.2 0.2 {}
T {timer 2: trimmed} 3860 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4680 80 0 0 {name=MTI3 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4700 520 0 0 {name=CT3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4840 760 0 0 {name=MTR3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4660 80 0 0 {name=l76 sig_type=std_logic lab=pt}
C {lab_pin.sym} 4820 760 0 0 {name=l77 sig_type=std_logic lab=r2}
C {lab_pin.sym} 4700 80 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4860 760 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5060 80 0 0 {name=MPTA3 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5060 760 0 0 {name=MNTA3 W=0.5 L=4 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5040 760 0 0 {name=l80 sig_type=std_logic lab=nb}
T {lvt, trips at vdd - Vsg:
low at ss_cold and
high at ff_hot, to
offset the spread of
the current and CT3} 5110 130 0 0 0.2 0.2 {}
T {0.12 uA load} 5110 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 5080 80 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5080 760 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5300 80 0 0 {name=MPTB3 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5300 760 0 0 {name=MNTB3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {opin.sym} 5420 400 0 0 {name=p_run lab=run}
C {lab_pin.sym} 5320 80 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5320 760 0 1 {name=l84 sig_type=std_logic lab=vss}
T {L 0.35 keeps
leakage low} 5350 130 0 0 0.2 0.2 {}
T {reset interval
after trimmed} 4720 600 0 0 0.2 0.2 {}
T {long L, small
current for CT3} 4730 130 0 0 0.2 0.2 {}
T {empties CT3} 4890 810 0 0 0.2 0.2 {}
T {timer 3: run} 4660 -120 0 0 0.3 0.3 {}
C {iopin.sym} -1600 0 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -1600 1000 0 1 {name=p_vss lab=vss}
T {bias.sch  beta multiplier, vcm buffer and wake timers} -1600 -300 0 0 0.6 0.6 {}
C {sky130_fd_pr/res_high_po.sym} 5600 300 0 0 {name=RRD W=0.35 L=1600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5580 300 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5600 150 0 0 {name=l90 sig_type=std_logic lab=pdi}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 520 0 0 {name=CRD model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5740 760 0 0 {name=MRDR W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 760 0 0 {name=l91 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 5760 760 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5860 460 0 1 {name=l93 sig_type=std_logic lab=wdr}
T {Twice the R and C of the DAC wake delay
(Rwdly, Ccwdly), so rdy never comes before
the P line has been linked to tp, whatever
the corner. The pd_n timers alone gave rdy
0.2 us after that link at ff_hot.} 5640 150 0 0 0.2 0.2 {}
T {empties CRD} 5790 810 0 0 0.2 0.2 {}
T {wake delay} 5560 -120 0 0 0.3 0.3 {}
