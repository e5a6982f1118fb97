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
T {tia_ota.sch  two-stage Miller OTA with output CMFB} -40 -200 0 0 0.6 0.6 {}
C {ipin.sym} 0 40 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 80 0 0 {name=p2 lab=inn}
C {opin.sym} 0 120 0 0 {name=p3 lab=oa_p}
C {opin.sym} 0 160 0 0 {name=p4 lab=oa_n}
C {ipin.sym} 0 200 0 0 {name=p5 lab=fb_p}
C {ipin.sym} 0 240 0 0 {name=p6 lab=fb_n}
C {ipin.sym} 0 280 0 0 {name=p7 lab=vcm}
C {iopin.sym} 0 320 0 0 {name=p8 lab=ib}
C {ipin.sym} 0 360 0 0 {name=p9 lab=pd_n}
C {iopin.sym} 0 400 0 0 {name=p10 lab=vdd}
C {iopin.sym} 0 440 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 80 0 0 {name=MB0 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 380 80 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 50 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 80 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {4 uA reference diode} 340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 80 0 0 {name=MT W=80 L=2 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 110 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 800 80 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 840 50 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 80 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {10x diode, 40 uA tail} 760 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 80 0 0 {name=M1 W=80 L=1 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 110 0 1 {name=l9 sig_type=std_logic lab=da}
C {lab_pin.sym} 1220 80 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1260 50 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1260 80 0 1 {name=l12 sig_type=std_logic lab=tail}
T {large area for 1/f noise} 1180 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 80 0 0 {name=M2 W=80 L=1 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 110 0 1 {name=l13 sig_type=std_logic lab=db}
C {lab_pin.sym} 1640 80 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1680 50 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1680 80 0 1 {name=l16 sig_type=std_logic lab=tail}
T {large area for 1/f noise} 1600 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 80 0 0 {name=M3 W=10 L=4 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 50 0 1 {name=l17 sig_type=std_logic lab=da}
C {lab_pin.sym} 2060 80 0 0 {name=l18 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2100 110 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 80 0 1 {name=l20 sig_type=std_logic lab=vss}
T {long L, low gm for noise} 2020 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 80 0 0 {name=M4 W=10 L=4 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 50 0 1 {name=l21 sig_type=std_logic lab=db}
C {lab_pin.sym} 2480 80 0 0 {name=l22 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2520 110 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 80 0 1 {name=l24 sig_type=std_logic lab=vss}
T {long L, low gm for noise} 2440 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 340 0 0 {name=MAL1 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l25 sig_type=std_logic lab=da}
C {lab_pin.sym} 380 340 0 0 {name=l26 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 310 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 340 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {1 uA breaks the vdd latch} 340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 340 0 0 {name=MAL2 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l29 sig_type=std_logic lab=db}
C {lab_pin.sym} 800 340 0 0 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 840 310 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 340 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {1 uA breaks the vdd latch} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 340 0 0 {name=M5 W=40 L=1 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 310 0 1 {name=l33 sig_type=std_logic lab=oa_p}
C {lab_pin.sym} 1220 340 0 0 {name=l34 sig_type=std_logic lab=da}
C {lab_pin.sym} 1260 370 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 340 0 1 {name=l36 sig_type=std_logic lab=vss}
T {gm sets second pole} 1180 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 340 0 0 {name=M6 W=40 L=1 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 310 0 1 {name=l37 sig_type=std_logic lab=oa_n}
C {lab_pin.sym} 1640 340 0 0 {name=l38 sig_type=std_logic lab=db}
C {lab_pin.sym} 1680 370 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 340 0 1 {name=l40 sig_type=std_logic lab=vss}
T {gm sets second pole} 1600 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 340 0 0 {name=M7 W=70 L=2 nf=1 mult=1 ad=20.3 as=20.3 pd=140.58 ps=140.58 nrd=0.0041 nrs=0.0041 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l41 sig_type=std_logic lab=oa_p}
C {lab_pin.sym} 2060 340 0 0 {name=l42 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2100 310 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 340 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {8.75x diode, 35 uA} 2020 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 340 0 0 {name=M8 W=70 L=2 nf=1 mult=1 ad=20.3 as=20.3 pd=140.58 ps=140.58 nrd=0.0041 nrs=0.0041 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l45 sig_type=std_logic lab=oa_n}
C {lab_pin.sym} 2480 340 0 0 {name=l46 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2520 310 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 340 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {8.75x diode, 35 uA} 2440 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RZ1 W=1 L=6.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 1 {name=l49 sig_type=std_logic lab=da}
C {lab_pin.sym} 400 630 0 1 {name=l50 sig_type=std_logic lab=za}
C {lab_pin.sym} 380 600 0 0 {name=l51 sig_type=std_logic lab=vss}
T {nulling resistor near 1/gm5} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 600 0 0 {name=RZ2 W=1 L=6.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 570 0 1 {name=l52 sig_type=std_logic lab=db}
C {lab_pin.sym} 820 630 0 1 {name=l53 sig_type=std_logic lab=zb}
C {lab_pin.sym} 800 600 0 0 {name=l54 sig_type=std_logic lab=vss}
T {nulling resistor near 1/gm5} 760 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 600 0 0 {name=CC1 model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 570 0 1 {name=l55 sig_type=std_logic lab=oa_p}
C {lab_pin.sym} 1240 630 0 1 {name=l56 sig_type=std_logic lab=za}
T {Miller cap sets GBW} 1180 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 600 0 0 {name=CC2 model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 570 0 1 {name=l57 sig_type=std_logic lab=oa_n}
C {lab_pin.sym} 1660 630 0 1 {name=l58 sig_type=std_logic lab=zb}
T {Miller cap sets GBW} 1600 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 600 0 0 {name=RCM1 W=1 L=945 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 570 0 1 {name=l59 sig_type=std_logic lab=fb_p}
C {lab_pin.sym} 2080 630 0 1 {name=l60 sig_type=std_logic lab=cmx}
C {lab_pin.sym} 2060 600 0 0 {name=l61 sig_type=std_logic lab=vss}
T {300k keeps output load light} 2020 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 600 0 0 {name=RCM2 W=1 L=945 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 570 0 1 {name=l62 sig_type=std_logic lab=fb_n}
C {lab_pin.sym} 2500 630 0 1 {name=l63 sig_type=std_logic lab=cmx}
C {lab_pin.sym} 2480 600 0 0 {name=l64 sig_type=std_logic lab=vss}
T {300k keeps output load light} 2440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 860 0 0 {name=CCM1 model=cap_mim_m3_1 W=15.4 L=15.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 830 0 1 {name=l65 sig_type=std_logic lab=fb_p}
C {lab_pin.sym} 400 890 0 1 {name=l66 sig_type=std_logic lab=cmx}
T {bypasses RCM1, removes cmx pole} 340 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 860 0 0 {name=CCM2 model=cap_mim_m3_1 W=15.4 L=15.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 830 0 1 {name=l67 sig_type=std_logic lab=fb_n}
C {lab_pin.sym} 820 890 0 1 {name=l68 sig_type=std_logic lab=cmx}
T {bypasses RCM2, removes cmx pole} 760 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 860 0 0 {name=MTC W=16 L=2 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 890 0 1 {name=l69 sig_type=std_logic lab=tcm}
C {lab_pin.sym} 1220 860 0 0 {name=l70 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1260 830 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 860 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {2x diode, 8 uA} 1180 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 860 0 0 {name=MC1 W=3 L=1 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 890 0 1 {name=l73 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1640 860 0 0 {name=l74 sig_type=std_logic lab=cmx}
C {lab_pin.sym} 1680 830 0 1 {name=l75 sig_type=std_logic lab=tcm}
C {lab_pin.sym} 1680 860 0 1 {name=l76 sig_type=std_logic lab=tcm}
T {lvt for headroom at ss_cold} 1600 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 860 0 0 {name=MC2 W=3 L=1 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 890 0 1 {name=l77 sig_type=std_logic lab=cy}
C {lab_pin.sym} 2060 860 0 0 {name=l78 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2100 830 0 1 {name=l79 sig_type=std_logic lab=tcm}
C {lab_pin.sym} 2100 860 0 1 {name=l80 sig_type=std_logic lab=tcm}
T {lvt for headroom at ss_cold} 2020 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 860 0 0 {name=MCX W=2.15 L=4 nf=1 mult=1 ad=0.6235 as=0.6235 pd=4.88 ps=4.88 nrd=0.1349 nrs=0.1349 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 830 0 1 {name=l81 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2480 860 0 0 {name=l82 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2520 890 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 860 0 1 {name=l84 sig_type=std_logic lab=vss}
T {W trimmed for zero CM offset} 2440 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1120 0 0 {name=MCY W=2.15 L=4 nf=1 mult=1 ad=0.6235 as=0.6235 pd=4.88 ps=4.88 nrd=0.1349 nrs=0.1349 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1090 0 1 {name=l85 sig_type=std_logic lab=cy}
C {lab_pin.sym} 380 1120 0 0 {name=l86 sig_type=std_logic lab=cy}
C {lab_pin.sym} 420 1150 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1120 0 1 {name=l88 sig_type=std_logic lab=vss}
T {matches MCX} 340 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1120 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1150 0 1 {name=l89 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 800 1120 0 0 {name=l90 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 840 1090 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 1120 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {minimum logic} 760 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1120 0 0 {name=MI2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1090 0 1 {name=l93 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1220 1120 0 0 {name=l94 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 1260 1150 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1120 0 1 {name=l96 sig_type=std_logic lab=vss}
T {minimum logic} 1180 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1120 0 0 {name=MPD1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1150 0 1 {name=l97 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1640 1120 0 0 {name=l98 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 1680 1090 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 1120 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {holds mirror off} 1600 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1120 0 0 {name=MPD2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1090 0 1 {name=l101 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2060 1120 0 0 {name=l102 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2100 1150 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1120 0 1 {name=l104 sig_type=std_logic lab=vss}
T {holds loads off} 2020 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1120 0 0 {name=MPD3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1090 0 1 {name=l105 sig_type=std_logic lab=da}
C {lab_pin.sym} 2480 1120 0 0 {name=l106 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2520 1150 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 1120 0 1 {name=l108 sig_type=std_logic lab=vss}
T {holds M5 off} 2440 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1380 0 0 {name=MPD4 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1350 0 1 {name=l109 sig_type=std_logic lab=db}
C {lab_pin.sym} 380 1380 0 0 {name=l110 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 420 1410 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1380 0 1 {name=l112 sig_type=std_logic lab=vss}
T {holds M6 off} 340 1430 0 0 0.2 0.2 {}
