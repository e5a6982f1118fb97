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
xhost pd_n ref r_led r_dark r_sub i_led i_dark i_sub host red=510u ir=10u

* code 6 for the infrared pair, 4 for the red pair
xc3 code3 level high=0
xc2 code2 level high=1
vc1 s1 0 pwl(0 {vdd} 0.5m {vdd} 0.500005m 0 1.0m 0 1.000005m {vdd}
+             1.5m {vdd} 1.500005m 0 2.0m 0 2.000005m {vdd})
rc1 s1 code1 1k
xc0 code0 level high=0
xg1 rng1  level high=0
xg0 rng0  level high=0
xoff test_en tinj tcode3 tcode2 tcode1 tcode0 test_off

.control
save outr_p outr_n outi_p outi_n r_sub i_sub
tran 0.2u 2.51m 0 5u
set wr_vecnames
set wr_singlescale
wrdata split.dat outr_p outr_n outi_p outi_n r_sub i_sub
.endc
.end
