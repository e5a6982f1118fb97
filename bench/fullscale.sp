puffin-tia fullscale: subtracted gain at 0.9 against 0.4 of full scale
* ------------------------------------------------------------
* fullscale.sp  1 uA range, no room light, LED 0.4 and 0.9 uA
* ------------------------------------------------------------
* Each channel sees both levels, red 0.4 then 0.9 uA and infrared
* 0.9 then 0.4 uA, so each gain ratio comes from one channel.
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
xpd    pda pdk photodiode
xledr1 pda pdk light led=0.4u delay=510u  period=2m
xledr2 pda pdk light led=0.9u delay=1510u period=2m
xledi1 pda pdk light led=0.4u delay=10u   period=2m
xledi2 pda pdk light led=0.9u delay=1010u period=2m
xref   iref reference
xconr  outr_p outr_n 0 converter
xconi  outi_p outi_n 0 converter

* ------------------------------------------------------------
* host timing, phases of 250 us from 10 us
* ------------------------------------------------------------
xhost pd_n ref r_led r_dark r_sub i_led i_dark i_sub host red=510u ir=10u

* code 0 on the 1 uA range, test mode off
xc3 code3 level high=0
xc2 code2 level high=0
xc1 code1 level high=0
xc0 code0 level high=0
xg1 rng1  level high=0
xg0 rng0  level high=0
xoff test_en tinj tcode3 tcode2 tcode1 tcode0 test_off

.control
save outr_p outr_n outi_p outi_n r_sub i_sub
tran 0.2u 2.33m 0 5u
set wr_vecnames
set wr_singlescale
wrdata fullscale.dat outr_p outr_n outi_p outi_n r_sub i_sub
.endc
.end
