* ------------------------------------------------------------
* tia_core.spice  transimpedance stage, feedback array and DAC
* ------------------------------------------------------------
* oa and fb stay separate pins so that a probe can open the
* differential and the common-mode loop together.

.subckt tia_core pda pdk oa_p oa_n fb_p fb_n iref ref pd_n rdy trimmed run vcm ib
+ rng1 rng0 code3 code2 code1 code0 test_en tcode3 tcode2 tcode1 tcode0
+ tn tnc tp tpc vdd vss

xota pda pdk oa_p oa_n fb_p fb_n vcm ib pd_n vdd vss tia_ota

xfb  pda pdk fb_p fb_n rng1 rng0 ref trimmed run vtie vdd vss tia_fb

xdac pda pdk vtie vcm iref ref pd_n rdy trimmed test_en code3 code2 code1 code0
+    tcode3 tcode2 tcode1 tcode0 tn tnc tp tpc vdd vss idac

.ends tia_core
