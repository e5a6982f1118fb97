puffin-tia tester: test-mode transimpedance against an external current
* ------------------------------------------------------------
* tester.sp  pins open, sequencer in d_cosim, then 0.5 uA outside
* ------------------------------------------------------------
.include design/puffin_ana.spice
.include bench/tb.inc

.param test_level=1 external=0

vdd vdd 0 {vdd}

xdut pda pdk iref outr_p outr_n outi_p outi_n
+ pd_n ref rng1 rng0 code3 code2 code1 code0
+ r_led r_dark r_sub i_led i_dark i_sub
+ test_en tinj tcode3 tcode2 tcode1 tcode0 vdd 0 puffin_ana

* ------------------------------------------------------------
* pins open: pads only, and the external source's own impedance
* ------------------------------------------------------------
cpada pda 0 1p
cpadk pdk 0 1p
iext  pdk pda pulse(0 {external} 10u 1u 1u 44u 500u)
rext  pda pdk 1g
xref  iref reference
xconr outr_p outr_n 0 converter
xconi outi_p outi_n 0 converter

* ------------------------------------------------------------
* host timing, red phase first at 10 us
* ------------------------------------------------------------
xpdn  pd_n   strobe delay=10u  width=60u period=250u
xrefs ref    strobe delay=10u  width=5u  period=500u
xrled r_led  strobe delay=30u  width=20u period=1m
xrdrk r_dark strobe delay=280u width=20u period=1m
xrsub r_sub  strobe delay=302u width=18u period=1m
xiled i_led  strobe delay=530u width=20u period=1m
xidrk i_dark strobe delay=780u width=20u period=1m
xisub i_sub  strobe delay=802u width=18u period=1m

xc3 code3 level high=0
xc2 code2 level high=0
xc1 code1 level high=0
xc0 code0 level high=0
xg1 rng1  level high=0
xg0 rng0  level high=0
xte test_en level high={test_level}

* ------------------------------------------------------------
* test sequencer, 1 MHz clock, reset released at 2 us
* ------------------------------------------------------------
xclk clk strobe delay=0 width=0.5u period=1u
vrst rsts 0 pwl(0 0 2u 0 2.005u {vdd})
rrst rsts rst_n 1k
aadc [clk rst_n test_en pd_n] [clk_d rst_d test_d pd_d] seq_in
.model seq_in adc_bridge in_low=0.9 in_high=0.9
aseq [clk_d rst_d test_d pd_d] [tinj_d tc3_d tc2_d tc1_d tc0_d] seq_model
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"]
adac [tinj_d tc3_d tc2_d tc1_d tc0_d] [tinj_s tc3_s tc2_s tc1_s tc0_s] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
rti tinj_s tinj   1k
rt3 tc3_s  tcode3 1k
rt2 tc2_s  tcode2 1k
rt1 tc1_s  tcode1 1k
rt0 tc0_s  tcode0 1k

.control
save outr_p outr_n outi_p outi_n r_sub i_sub
set wr_vecnames
set wr_singlescale
tran 0.2u 2.01m 0 1u
wrdata tester_test.dat outr_p outr_n outi_p outi_n r_sub i_sub
alterparam test_level=0
alterparam external=0.5u
reset
tran 0.2u 2.01m 0 1u
wrdata tester_ext.dat outr_p outr_n outi_p outi_n r_sub i_sub
.endc
.end
