puffin-tia imbalance: DAC halves at code 15 seen at the inputs
* ------------------------------------------------------------
* imbalance.sp  I_P - I_N from the inputs' common mode
* ------------------------------------------------------------
* The output CMFB holds only the outputs, so half of I_P - I_N flows
* through each feedback string and lifts the inputs by
* (I_P - I_N) * Rf / 2. Rf comes from the same phase: a 0.2 uA step of
* light at 530 us, read at 528 and 548 us.
.include design/puffin_ana.spice
.include bench/tb.inc

vdd vdd 0 {vdd}

xdut pda pdk iref outr_p outr_n outi_p outi_n
+ pd_n ref rng1 rng0 code3 code2 code1 code0
+ r_led r_dark r_sub i_led i_dark i_sub
+ test_en tinj tcode3 tcode2 tcode1 tcode0 vdd 0 puffin_ana

xpd   pda pdk photodiode
xroom pda pdk light room=15.5u
istep pdk pda pwl(0 0 530u 0 531u 0.2u)
xref  iref reference
xconr outr_p outr_n 0 converter
xconi outi_p outi_n 0 converter

* ------------------------------------------------------------
* LED, dark, LED from 10 us; read in the second LED phase
* ------------------------------------------------------------
xpdn pd_n strobe delay=10u width=60u period=250u
xrfs ref  strobe delay=10u width=5u  period=500u

xrled r_led  level high=0
xrdrk r_dark level high=0
xrsub r_sub  level high=0
xiled i_led  level high=0
xidrk i_dark level high=0
xisub i_sub  level high=0
xc3 code3 level high=1
xc2 code2 level high=1
xc1 code1 level high=1
xc0 code0 level high=1
xg1 rng1  level high=0
xg0 rng0  level high=0
xoff test_en tinj tcode3 tcode2 tcode1 tcode0 test_off

.control
save pda pdk xdut.tia_p xdut.tia_n
tran 0.05u 550u 0 0.2u
let diff = v(xdut.tia_p) - v(xdut.tia_n)
let offset = (v(pda) + v(pdk))/2 - (v(xdut.tia_p) + v(xdut.tia_n))/2
meas tran diff1 find diff at=528u
meas tran diff2 find diff at=548u
meas tran offset1 find offset at=528u
let rf = (diff2 - diff1)/(2*0.2e-6)
if rf > 1e5
  let ipn_na = 2*offset1/rf*1e9
  let rf_kohm = rf/1e3
  let offset_mv = offset1*1e3
  echo "ipn_na = $&ipn_na"
  echo "rf_kohm = $&rf_kohm"
  echo "input_offset_mv = $&offset_mv"
end
.endc
.end
