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
* each red phase. Level 2 is code 3 straight after a pair at code 0,
* the case that once missed the row at ss_cold by 8 mV.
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
xhost pd_n ref r_led r_dark r_sub i_led i_dark i_sub host red=510u ir=10u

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
xoff test_en tinj tcode3 tcode2 tcode1 tcode0 test_off

* ------------------------------------------------------------
* accuracy for the held DAC lines
* ------------------------------------------------------------
* ngspice's default gmin puts 1 pS across every junction, which drains
* about 0.4 pA off the held P line at tt, several hundred times the kit's
* own junction leakage. Its default reltol leaves a charge error on each
* held line at every sleep and wake. Each moved the result by 0.5 to 1 mV
* at code 10, so both are tightened here.
.options gmin=1e-15 reltol=1e-4

.control
save outr_p outr_n outi_p outi_n r_sub i_sub
tran 0.2u 4.51m 0 1u
set wr_vecnames
set wr_singlescale
wrdata ambient.dat outr_p outr_n outi_p outi_n r_sub i_sub
.endc
.end
