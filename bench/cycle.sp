puffin-tia cycle: red, dark, infrared, dark at 1,000 cycles/s
* ------------------------------------------------------------
* cycle.sp  whole receiver, 0.40 uA LED over 5 uA room light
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
xroom pda pdk light room=5u
xledr pda pdk light led=0.4u delay=510u
xledi pda pdk light led=0.4u delay=10u
xref  iref reference
xconr outr_p outr_n 0 converter
xconi outi_p outi_n 0 converter

* ------------------------------------------------------------
* host timing, phases of 250 us from 10 us
* ------------------------------------------------------------
xhost pd_n ref r_led r_dark r_sub i_led i_dark i_sub host red=510u ir=10u

* code 5 on the 1 uA range, test mode off
xc3 code3 level high=0
xc2 code2 level high=1
xc1 code1 level high=0
xc0 code0 level high=1
xg1 rng1  level high=0
xg0 rng0  level high=0
xoff test_en tinj tcode3 tcode2 tcode1 tcode0 test_off

.control
save outr_p outr_n outi_p outi_n r_sub i_sub
tran 0.2u 1.51m 0 5u
set wr_vecnames
set wr_singlescale
wrdata cycle.dat outr_p outr_n outi_p outi_n r_sub i_sub
.endc
.end
