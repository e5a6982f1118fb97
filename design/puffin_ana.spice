* ------------------------------------------------------------
* puffin_ana.spice  receiver top with its loops open and joined
* ------------------------------------------------------------

.include tia_core.spice
.include sub.spice

* ------------------------------------------------------------
* puffin_open  every block, amplifier outputs on pins of their own
* ------------------------------------------------------------
.subckt puffin_open pda pdk iref
+ oa_p oa_n fb_p fb_n ro_p ro_n outr_p outr_n io_p io_n outi_p outi_n
+ pd_n ref rng1 rng0 code3 code2 code1 code0
+ r_led r_dark r_sub i_led i_dark i_sub
+ test_en tinj tcode3 tcode2 tcode1 tcode0 vdd vss

xcore pda pdk oa_p oa_n fb_p fb_n iref ref pd_n rdy trimmed run vcm ib_ota
+     rng1 rng0 code3 code2 code1 code0 test_en tcode3 tcode2 tcode1 tcode0
+     tn tnc tp tpc vdd vss tia_core

xbias pd_n vcm rdy trimmed run ib_ota ib_fcr ib_fci vdd vss bias

xtm pda pdk tinj test_en pd_n tn tnc tp tpc vdd vss tmirror

xsubr fb_p fb_n ro_p ro_n outr_p outr_n r_led r_dark r_sub vcm ib_fcr pd_n vdd vss sub
xsubi fb_p fb_n io_p io_n outi_p outi_n i_led i_dark i_sub vcm ib_fci pd_n vdd vss sub

.ends puffin_open

* ------------------------------------------------------------
* puffin_ana  analog top
* ------------------------------------------------------------
.subckt puffin_ana pda pdk iref outr_p outr_n outi_p outi_n
+ pd_n ref rng1 rng0 code3 code2 code1 code0
+ r_led r_dark r_sub i_led i_dark i_sub
+ test_en tinj tcode3 tcode2 tcode1 tcode0 vdd vss

xtop pda pdk iref tia_p tia_n tia_p tia_n outr_p outr_n outr_p outr_n
+    outi_p outi_n outi_p outi_n
+    pd_n ref rng1 rng0 code3 code2 code1 code0
+    r_led r_dark r_sub i_led i_dark i_sub
+    test_en tinj tcode3 tcode2 tcode1 tcode0 vdd vss puffin_open

.ends puffin_ana
