v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* tia_ota.sch  two-stage Miller OTA with output CMFB
* ------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N -800 -400 -600 -400 {}
N -600 -400 -320 -400 {}
N -320 -400 -100 -400 {}
N -100 -400 0 -400 {}
N 0 -400 320 -400 {}
N 320 -400 600 -400 {}
N 600 -400 800 -400 {}
N -600 100 -380 100 {}
N -380 100 -200 100 {}
N -200 100 200 100 {}
N 200 100 380 100 {}
N 380 100 600 100 {}
N 600 100 800 100 {}
N -100 -330 -100 -400 {}
N 0 -330 0 -400 {}
N -100 -270 -100 -250 {}
N -100 -250 -140 -250 {}
N -140 -250 -140 -300 {}
N -800 -360 -560 -360 {}
N -560 -360 -360 -360 {}
N -360 -360 -140 -360 {}
N -140 -360 -40 -360 {}
N -40 -360 360 -360 {}
N 360 -360 560 -360 {}
N -140 -300 -140 -360 {}
N -40 -300 -40 -360 {}
N 0 -270 0 -220 {}
N -200 -220 -160 -220 {}
N -160 -220 0 -220 {}
N 0 -220 160 -220 {}
N 160 -220 200 -220 {}
N -200 -180 -200 -220 {}
N 200 -180 200 -220 {}
N -200 -150 -160 -150 {}
N -160 -150 -160 -220 {}
N 200 -150 160 -150 {}
N 160 -150 160 -220 {}
N -270 -150 -240 -150 {}
N 270 -150 240 -150 {}
N -160 0 0 0 {}
N 0 0 160 0 {}
N 0 0 0 40 {}
N -200 -120 -200 -80 {}
N -200 -80 -200 -30 {}
N 200 -120 200 -80 {}
N 200 -80 200 -30 {}
N -200 30 -200 100 {}
N 200 30 200 100 {}
N -320 -330 -320 -400 {}
N 320 -330 320 -400 {}
N -360 -300 -360 -360 {}
N 360 -300 360 -360 {}
N -320 -270 -320 -80 {}
N 320 -270 320 -80 {}
N -380 -30 -380 -80 {}
N 380 -30 380 -80 {}
N -380 30 -380 100 {}
N 380 30 380 100 {}
N -200 -80 -320 -80 {}
N -320 -80 -380 -80 {}
N -380 -80 -460 -80 {}
N -460 -80 -560 -80 {}
N 200 -80 320 -80 {}
N 320 -80 380 -80 {}
N 380 -80 460 -80 {}
N 460 -80 560 -80 {}
N -460 -120 -460 -80 {}
N 460 -120 460 -80 {}
N -460 -180 -460 -240 {}
N -460 -240 -500 -240 {}
N 460 -180 460 -240 {}
N 460 -240 500 -240 {}
N -560 -240 -600 -240 {}
N 560 -240 600 -240 {}
N -560 -80 -560 0 {}
N 560 -80 560 0 {}
N -600 -330 -600 -400 {}
N 600 -330 600 -400 {}
N -560 -300 -560 -360 {}
N 560 -300 560 -360 {}
N -600 -270 -600 -240 {}
N -600 -240 -600 -100 {}
N -600 -100 -600 -30 {}
N 600 -270 600 -240 {}
N 600 -240 600 -100 {}
N 600 -100 600 -30 {}
N -600 30 -600 100 {}
N 600 30 600 100 {}
N -600 -100 -760 -100 {}
N 600 -100 760 -100 {}
N 0 270 0 230 {}
N 0 330 0 370 {}
N -100 370 -60 370 {}
N -60 370 0 370 {}
N 0 370 60 370 {}
N 60 370 100 370 {}
N -100 410 -100 370 {}
N 100 410 100 370 {}
N -100 440 -60 440 {}
N -60 440 -60 370 {}
N 100 440 60 440 {}
N 60 440 60 370 {}
N -100 470 -100 520 {}
N -100 520 -100 550 {}
N 100 470 100 520 {}
N 100 520 100 550 {}
N -140 580 -160 580 {}
N -160 580 -160 520 {}
N -160 520 -100 520 {}
N 140 580 160 580 {}
N 160 580 160 520 {}
N 160 520 100 520 {}
N -100 610 -100 650 {}
N 100 610 100 650 {}
N -200 520 -160 520 {}
N 140 440 200 440 {}
N -410 340 -440 340 {}
N -440 340 -440 440 {}
N -440 440 -440 540 {}
N -440 540 -410 540 {}
N 410 340 440 340 {}
N 440 340 440 440 {}
N 440 440 440 540 {}
N 440 540 410 540 {}
N -440 440 -520 440 {}
N 440 440 520 440 {}
N -350 340 -320 340 {}
N -320 340 -320 440 {}
N -320 440 -320 540 {}
N -320 540 -350 540 {}
N 350 340 320 340 {}
N 320 340 320 440 {}
N 320 440 320 540 {}
N 320 540 350 540 {}
N -320 440 -140 440 {}
N 320 540 320 720 {}
N 320 720 -320 720 {}
N -320 720 -320 540 {}
N 680 290 680 250 {}
N 680 470 680 510 {}
N 640 320 640 380 {}
N 640 380 640 440 {}
N 600 380 640 380 {}
N 680 350 680 380 {}
N 680 380 680 410 {}
N 680 380 760 380 {}
N 680 590 680 550 {}
N 680 650 680 690 {}
N -200 550 -200 520 {}
N -200 610 -200 650 {}
C {devices/ipin.sym} -270 -150 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 270 -150 0 1 {name=p5 lab=inn}
C {devices/opin.sym} -760 -100 0 1 {name=p6 lab=oa_p}
C {devices/opin.sym} 760 -100 0 0 {name=p7 lab=oa_n}
C {devices/ipin.sym} -520 440 0 0 {name=p9 lab=fb_p}
C {devices/ipin.sym} 520 440 0 1 {name=p10 lab=fb_n}
C {devices/ipin.sym} 200 440 0 1 {name=p8 lab=vcm}
C {devices/iopin.sym} -800 -360 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} 600 380 0 0 {name=p11 lab=pd_n}
C {devices/iopin.sym} 800 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 800 100 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -120 -300 0 0 {name=MB0 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 -300 0 0 {name=MT W=80 L=2 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -150 0 0 {name=M1 W=80 L=1 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -150 0 1 {name=M2 W=80 L=1 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -180 0 0 1 {name=M3 W=5 L=4 nf=1 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=M4 W=5 L=4 nf=1 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -340 -300 0 0 {name=MAL1 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -300 0 1 {name=MAL2 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -580 0 0 1 {name=M5 W=40 L=1 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=M6 W=40 L=1 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -580 -300 0 1 {name=M7 W=70 L=2 nf=1 mult=1 ad=20.3 as=20.3 pd=140.58 ps=140.58 nrd=0.0041 nrs=0.0041 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 -300 0 0 {name=M8 W=70 L=2 nf=1 mult=1 ad=20.3 as=20.3 pd=140.58 ps=140.58 nrd=0.0041 nrs=0.0041 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -460 -150 2 0 {name=RZ1 W=1.41 L=9.89 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 460 -150 2 0 {name=RZ2 W=1.41 L=9.89 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -530 -240 3 0 {name=CC1 model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 530 -240 1 0 {name=CC2 model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -380 340 3 0 {name=RCM1 W=0.69 L=651.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 380 340 1 0 {name=RCM2 W=0.69 L=651.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 540 3 0 {name=CCM1 model=cap_mim_m3_1 W=15.4 L=15.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 540 1 0 {name=CCM2 model=cap_mim_m3_1 W=15.4 L=15.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 300 0 0 {name=MTC W=8.4 L=2 nf=1 mult=5 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0.0345 nrs=0.0345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 440 0 0 {name=MC1 W=20 L=1 nf=1 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 440 0 1 {name=MC2 W=20 L=1 nf=1 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 580 0 0 {name=MCX W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 580 0 1 {name=MCY W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 320 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 440 0 0 {name=MI2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 620 0 0 {name=MPD1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -220 580 0 0 {name=MPD2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=MPD3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 1 {name=MPD4 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {first stage, second stages and Miller compensation} -800 -560 0 0 0.5 0.5 {}
T {4 uA reference diode} -170 -250 0 0 0.2 0.2 {}
T {10x diode, 40 uA tail} 20 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 -300 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -300 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {large area for 1/f noise} -190 -200 0 0 0.2 0.2 {}
T {large area for 1/f noise} 100 -200 0 0 0.2 0.2 {}
T {long L, low gm for noise; 2 units} -180 40 0 0 0.2 0.2 {}
T {long L, low gm for noise; 2 units} 80 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -200 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 40 0 1 {name=l5 sig_type=std_logic lab=cm}
T {1 uA breaks the vdd latch} -350 -250 0 0 0.2 0.2 {}
T {1 uA breaks the vdd latch} 220 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -320 -300 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {holds M5 off} -470 60 0 0 0.2 0.2 {}
T {holds M6 off} 400 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -420 0 0 0 {name=l8 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 420 0 0 1 {name=l9 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} -380 0 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {nulling resistor near 1/gm5} -590 -110 0 0 0.2 0.2 {}
T {nulling resistor near 1/gm5} 350 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -440 -150 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -150 0 1 {name=l13 sig_type=std_logic lab=vss}
T {Miller cap sets GBW} -800 -200 0 0 0.2 0.2 {}
T {Miller cap sets GBW} 620 -200 0 0 0.2 0.2 {}
T {gm sets second pole} -800 40 0 0 0.2 0.2 {}
T {gm sets second pole} 660 40 0 0 0.2 0.2 {}
T {8.75x diode, 35 uA} -800 -250 0 0 0.2 0.2 {}
T {8.75x diode, 35 uA} 660 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -600 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -600 -300 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -300 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {output common-mode feedback} -800 200 0 0 0.5 0.5 {}
T {21 uA, copies MT/2 + MAL} 40 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 230 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 300 0 0 {name=l19 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 0 300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {lvt at M1's density: headroom, match} -190 480 0 0 0.2 0.2 {}
T {lvt at M1's density: headroom, match} 70 480 0 0 0.2 0.2 {}
T {one unit of M3, so I = I(M3)/2} -250 670 0 0 0.2 0.2 {}
T {matches MCX} 70 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 650 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 650 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 580 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 580 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 520 0 0 {name=l25 sig_type=std_logic lab=cm}
T {300k keeps output load light} -480 270 0 0 0.2 0.2 {}
T {300k keeps output load light} 310 270 0 0 0.2 0.2 {}
T {bypasses RCM1, removes cmx pole} -500 600 0 0 0.2 0.2 {}
T {bypasses RCM2, removes cmx pole} 300 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 360 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 320 0 1 {name=l27 sig_type=std_logic lab=vss}
T {power-down} 560 200 0 0 0.5 0.5 {}
T {minimum logic} 720 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 250 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 510 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 320 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 440 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 380 0 1 {name=l32 sig_type=std_logic lab=pd_b}
T {holds mirror off} 720 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 550 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 690 0 1 {name=l34 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 640 620 0 0 {name=l35 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 680 620 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {holds loads off} -340 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -200 650 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -240 580 0 0 {name=l38 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} -200 580 0 1 {name=l39 sig_type=std_logic lab=vss}
