puffin-tia wakeup: settling after release from power-down
* ------------------------------------------------------------
* wakeup.sp  5.5 uA of light, code 5, LED and dark wake-ups
* ------------------------------------------------------------
.include design/puffin_ana.spice
.include bench/tb.inc

vdd vdd 0 {vdd}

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
* one warm-up pair, then an LED and a dark phase awake 110 us
* ------------------------------------------------------------
vpd pds 0 pwl(0 0 10u 0 10.005u {vdd} 70u {vdd} 70.005u 0
+              260u 0 260.005u {vdd} 320u {vdd} 320.005u 0
+              510u 0 510.005u {vdd} 620u {vdd} 620.005u 0
+              760u 0 760.005u {vdd} 870u {vdd} 870.005u 0)
rpd pds pd_n 1k
xrefs ref strobe delay=10u width=5u period=500u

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
tran 0.05u 0.875m 0 0.2u
let tia_p = v(xdut.tia_p)
let tia_n = v(xdut.tia_n)
let run = v(xdut.xtop.run)
set wr_vecnames
set wr_singlescale
wrdata wakeup.dat tia_p tia_n pd_n run
.endc
.end
