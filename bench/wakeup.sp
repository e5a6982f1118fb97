puffin-tia wakeup: settling after release from power-down
* ------------------------------------------------------------
* wakeup.sp  power-up, duty cycling and a 10 ms sleep
* ------------------------------------------------------------
* 5.5 uA of light and code 5 leave 0.5 uA net in every phase. Each wake
* is judged against the steady output of a settled LED or dark phase of
* the same run, held awake for 200 us.
.include design/puffin_ana.spice
.include bench/tb.inc

* supply ramp from 0 V, so that the DAC's gate lines start empty
vdd vdd 0 pwl(0 0 10u {vdd})

xdut pda pdk iref outr_p outr_n outi_p outi_n
+ pd_n ref rng1 rng0 code3 code2 code1 code0
+ r_led r_dark r_sub i_led i_dark i_sub
+ test_en tinj tcode3 tcode2 tcode1 tcode0 vdd 0 puffin_ana

xpd   pda pdk photodiode
xroom pda pdk light room=5.5u
xref  iref reference
xconr outr_p outr_n 0 converter
xconi outi_p outi_n 0 converter

* ------------------------------------------------------------
* wake schedule
* ------------------------------------------------------------
*  1  20 us     LED, first after power-up
*  2  270 us    dark         3  520 us  LED     4  770 us  dark
*  5  1020 us   LED          6  1270 us dark    (duty cycling)
*  7  1520 us   LED, awake 200 us (steady LED output)
*  8  1770 us   dark, awake 200 us (steady dark output)
*  9  12020 us  LED, after 10.05 ms asleep
vpd pds 0 pwl(0 0 20u 0 20.005u {vdd} 80u {vdd} 80.005u 0
+              270u 0 270.005u {vdd} 330u {vdd} 330.005u 0
+              520u 0 520.005u {vdd} 580u {vdd} 580.005u 0
+              770u 0 770.005u {vdd} 830u {vdd} 830.005u 0
+              1020u 0 1020.005u {vdd} 1080u {vdd} 1080.005u 0
+              1270u 0 1270.005u {vdd} 1330u {vdd} 1330.005u 0
+              1520u 0 1520.005u {vdd} 1720u {vdd} 1720.005u 0
+              1770u 0 1770.005u {vdd} 1970u {vdd} 1970.005u 0
+              12020u 0 12020.005u {vdd} 12080u {vdd} 12080.005u 0)
rpd pds pd_n 1k
vrf rfs 0 pwl(0 0 20u 0 20.005u {vdd} 25u {vdd} 25.005u 0
+              520u 0 520.005u {vdd} 525u {vdd} 525.005u 0
+              1020u 0 1020.005u {vdd} 1025u {vdd} 1025.005u 0
+              1520u 0 1520.005u {vdd} 1525u {vdd} 1525.005u 0
+              12020u 0 12020.005u {vdd} 12025u {vdd} 12025.005u 0)
rrf rfs ref 1k

xrled r_led  level high=0
xrdrk r_dark level high=0
xrsub r_sub  level high=0
xiled i_led  level high=0
xidrk i_dark level high=0
xisub i_sub  level high=0
xc3 code3 level high=0
xc2 code2 level high=1
xc1 code1 level high=0
xc0 code0 level high=1
xg1 rng1  level high=0
xg0 rng0  level high=0
xoff test_en tinj tcode3 tcode2 tcode1 tcode0 test_off

.control
save xdut.tia_p xdut.tia_n pd_n xdut.xtop.run
tran 0.05u 12.085m 0 5u
let tia_p = v(xdut.tia_p)
let tia_n = v(xdut.tia_n)
let run = v(xdut.xtop.run)
set wr_vecnames
set wr_singlescale
wrdata wakeup.dat tia_p tia_n pd_n run
.endc
.end
