puffin-tia split: unequal LED levels and room light in each pair
* ------------------------------------------------------------
* split.sp  red 0.30 uA over 4.3 uA, infrared 0.55 uA over 5.8 uA
* ------------------------------------------------------------
.include design/puffin_ana.spice
.include bench/tb.inc

vdd vdd 0 {vdd}

xdut pda pdk iref outr_p outr_n outi_p outi_n
+ pd_n ref rng1 rng0 code3 code2 code1 code0
+ r_led r_dark r_sub i_led i_dark i_sub
+ test_en tinj tcode3 tcode2 tcode1 tcode0 vdd 0 puffin_ana

* ------------------------------------------------------------
* light: infrared phase first, as the warm-up pair
* ------------------------------------------------------------
xpd   pda pdk photodiode
* Room light and code change while asleep before each LED phase, so
* each pair has its own dark level: a channel that subtracts the
* other pair's dark level, or swapped outputs, read far off.
iroom pdk pda pwl(0 5.8u 0.5m 5.8u 0.501m 4.3u 1.0m 4.3u 1.001m 5.8u
+                 1.5m 5.8u 1.501m 4.3u 2.0m 4.3u 2.001m 5.8u)
xledr pda pdk light led=0.30u delay=510u
xledi pda pdk light led=0.55u delay=10u
xref  iref reference
xconr outr_p outr_n 0 converter
xconi outi_p outi_n 0 converter

* ------------------------------------------------------------
* host timing, phases of 250 us from 10 us
* ------------------------------------------------------------
xpdn  pd_n   strobe delay=10u  width=60u period=250u
xrefs ref    strobe delay=10u  width=5u  period=500u
xrled r_led  strobe delay=530u width=20u period=1m
xrdrk r_dark strobe delay=780u width=20u period=1m
xrsub r_sub  strobe delay=802u width=18u period=1m
xiled i_led  strobe delay=30u  width=20u period=1m
xidrk i_dark strobe delay=280u width=20u period=1m
xisub i_sub  strobe delay=302u width=18u period=1m

* code 6 for the infrared pair, 4 for the red pair
xc3 code3 level high=0
xc2 code2 level high=1
vc1 s1 0 pwl(0 {vdd} 0.5m {vdd} 0.500005m 0 1.0m 0 1.000005m {vdd}
+             1.5m {vdd} 1.500005m 0 2.0m 0 2.000005m {vdd})
rc1 s1 code1 1k
xc0 code0 level high=0
xg1 rng1  level high=0
xg0 rng0  level high=0
xte test_en level high=0
xti tinj  level high=0
xt3 tcode3 level high=0
xt2 tcode2 level high=0
xt1 tcode1 level high=0
xt0 tcode0 level high=0

.control
save outr_p outr_n outi_p outi_n r_sub i_sub
tran 0.2u 2.51m 0 1u
set wr_vecnames
set wr_singlescale
wrdata split.dat outr_p outr_n outi_p outi_n r_sub i_sub
.endc
.end
