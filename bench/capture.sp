puffin-tia capture: code and range taken on the rising edge of ref
* ------------------------------------------------------------
* capture.sp  changes one setup time before, one hold time after
* ------------------------------------------------------------
* 7.5 uA of light. Code 7 on range 01 reads +0.25 V, code 8 on range 10
* reads -0.10 V, so each phase's output tells which pair was captured.
*  10 us    LED  pins go 7/01 to 8/10 one setup time before ref rises
*  260 us   dark no ref, keeps 8/10
*  510 us   LED  pins go 8/10 to 7/01 one hold time after ref rises
*  760 us   dark keeps 8/10
*  1010 us  LED  takes 7/01
.include design/puffin_ana.spice
.include bench/tb.inc

.param tsetup=50n thold=50n

vdd vdd 0 {vdd}

xdut pda pdk iref outr_p outr_n outi_p outi_n
+ pd_n ref rng1 rng0 code3 code2 code1 code0
+ r_led r_dark r_sub i_led i_dark i_sub
+ test_en tinj tcode3 tcode2 tcode1 tcode0 vdd 0 puffin_ana

xpd   pda pdk photodiode
xroom pda pdk light room=7.5u
xref  iref reference
xconr outr_p outr_n 0 converter
xconi outi_p outi_n 0 converter

xpdn pd_n strobe delay=10u width=60u period=250u
xrfs ref  strobe delay=10u width=5u  period=500u

* ------------------------------------------------------------
* code and range: 7/01 is code3 low, others high, rng0 high
* ------------------------------------------------------------
vlo lo 0 pwl(0 0 {10u-tsetup} 0 {10u-tsetup+5n} {vdd}
+             {510u+thold} {vdd} {510u+thold+5n} 0)
vhi hi 0 pwl(0 {vdd} {10u-tsetup} {vdd} {10u-tsetup+5n} 0
+             {510u+thold} 0 {510u+thold+5n} {vdd})
rc3 lo code3 1k
rc2 hi code2 1k
rc1 hi code1 1k
rc0 hi code0 1k
rg1 lo rng1  1k
rg0 hi rng0  1k

xrled r_led  level high=0
xrdrk r_dark level high=0
xrsub r_sub  level high=0
xiled i_led  level high=0
xidrk i_dark level high=0
xisub i_sub  level high=0
xoff test_en tinj tcode3 tcode2 tcode1 tcode0 test_off

.control
save xdut.tia_p xdut.tia_n
tran 0.05u 1.07m 0 5u
let out = v(xdut.tia_p) - v(xdut.tia_n)
meas tran out1 find out at=60u
meas tran out2 find out at=310u
meas tran out3 find out at=560u
meas tran out4 find out at=810u
meas tran out5 find out at=1060u
let read = vector(5)
let read[0] = out1
let read[1] = out2
let read[2] = out3
let read[3] = out4
let read[4] = out5
let expect = vector(5)
let expect[0] = -0.10
let expect[1] = -0.10
let expect[2] = -0.10
let expect[3] = -0.10
let expect[4] = 0.25
* a wrong pair reads at least 2.5 times off, or with the other sign
let wrong = abs(read - expect) gt 0.3*abs(expect)
let errors = mean(wrong)*length(wrong)
echo "errors = $&errors"
echo "led_setup_v = $&out1"
echo "dark_setup_v = $&out2"
echo "led_hold_v = $&out3"
echo "dark_hold_v = $&out4"
echo "led_new_v = $&out5"
.endc
.end
