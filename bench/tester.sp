puffin-tia tester: test-mode transimpedance against an external current
* ------------------------------------------------------------
* tester.sp  pins open, 0.5 uA outside, then the test mode
* ------------------------------------------------------------
* Both readings come from one transient: a warm-up pair and one cycle
* with the external current, then the sequencer is released from reset
* and runs one cycle in test mode. A second transient after reset left
* d_cosim crawling at a fifth of a core.
.include design/puffin_ana.spice
.include bench/tb.inc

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
iext  pdk pda pwl(0 0 10u 0 11u 0.5u 55u 0.5u 56u 0 510u 0 511u 0.5u 555u 0.5u 556u 0
+                 1010u 0 1011u 0.5u 1055u 0.5u 1056u 0)
rext  pda pdk 1g
xref  iref reference
xconr outr_p outr_n 0 converter
xconi outi_p outi_n 0 converter

* ------------------------------------------------------------
* host timing, red phase first at 10 us
* ------------------------------------------------------------
xhost pd_n ref r_led r_dark r_sub i_led i_dark i_sub host red=10u ir=510u

xc3 code3 level high=0
xc2 code2 level high=0
xc1 code1 level high=0
xc0 code0 level high=0
xg1 rng1  level high=0
xg0 rng0  level high=0
vte tes 0 pwl(0 0 1.502m 0 1.502005m {vdd})
rte tes test_en 1k

* ------------------------------------------------------------
* test sequencer, 1 MHz clock, reset released at 1.504 ms
* ------------------------------------------------------------
* The host's clock reaches only the logic, so it is made in the event
* domain. As an analog pulse, each of its 4,000 edges cut the time step
* and the run took ten times as long.
vclkc clk_ctl 0 dc 1
aclk clk_ctl clk_d host_clock
.model host_clock d_osc cntl_array=[0 2] freq_array=[1e6 1e6] duty_cycle=0.5
vrst rsts 0 pwl(0 0 1.504m 0 1.504005m {vdd})
rrst rsts rst_n 1k
aadc [rst_n test_en pd_n] [rst_d test_d pd_d] seq_in
.model seq_in adc_bridge in_low=0.9 in_high=0.9
aseq [clk_d rst_d test_d pd_d] [tinj_d tc3_d tc2_d tc1_d tc0_d] seq_model
* The output delay exceeds the 5 us step limit. With a shorter one,
* d_cosim cuts back an analog step that Icarus has already run past,
* and Icarus stops on time reversal. The outputs change while the
* receiver sleeps, so 10 us of latency is harmless.
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"] delay=10u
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
tran 0.2u 2.33m 0 5u
wrdata tester.dat outr_p outr_n outi_p outi_n r_sub i_sub
.endc
.end
