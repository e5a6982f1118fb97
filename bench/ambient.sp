puffin-tia ambient: subtracted output against room light
* ------------------------------------------------------------
* ambient.sp  room light 0, 3.3, 6.7, 10 uA, nearest codes
* ------------------------------------------------------------
.include design/puffin_ana.spice
.include bench/tb.inc

vdd vdd 0 {vdd}

xdut pda pdk iref outr_p outr_n outi_p outi_n
+ pd_n ref rng1 rng0 code3 code2 code1 code0
+ r_led r_dark r_sub i_led i_dark i_sub
+ test_en tinj tcode3 tcode2 tcode1 tcode0 vdd 0 puffin_ana

* ------------------------------------------------------------
* light: one warm-up pair, then one cycle at each level
* ------------------------------------------------------------
* Levels and codes change at 500 us + k ms, while asleep before
* each red phase.
xpd   pda pdk photodiode
iroom pdk pda pwl(0 0 1.5m 0 1.501m 3.3u 2.5m 3.3u 2.501m 6.7u
+                 3.5m 6.7u 3.501m 10u)
xledr pda pdk light led=0.4u delay=510u
xledi pda pdk light led=0.4u delay=10u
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

* codes 0, 3, 7, 10 through 1 kOhm with 5 ns edges
vc3 s3 0 pwl(0 0 3.5m 0 3.500005m {vdd})
vc2 s2 0 pwl(0 0 2.5m 0 2.500005m {vdd} 3.5m {vdd} 3.500005m 0)
vc1 s1 0 pwl(0 0 1.5m 0 1.500005m {vdd})
vc0 s0 0 pwl(0 0 1.5m 0 1.500005m {vdd} 3.5m {vdd} 3.500005m 0)
rc3 s3 code3 1k
rc2 s2 code2 1k
rc1 s1 code1 1k
rc0 s0 code0 1k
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
tran 0.2u 4.51m 0 1u
set wr_vecnames
set wr_singlescale
wrdata ambient.dat outr_p outr_n outi_p outi_n r_sub i_sub
.endc
.end
