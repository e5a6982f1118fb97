puffin-tia power: average supply current over one cycle
* ------------------------------------------------------------
* power.sp  photodiode dark, code 0, two cycles
* ------------------------------------------------------------
.include design/puffin_ana.spice
.include bench/tb.inc

vdd vdd 0 {vdd}

xdut pda pdk irefp outr_p outr_n outi_p outi_n
+ pd_n ref rng1 rng0 code3 code2 code1 code0
+ r_led r_dark r_sub i_led i_dark i_sub
+ test_en tinj tcode3 tcode2 tcode1 tcode0 vdd 0 puffin_ana

xpd   pda pdk photodiode
iroom pdk pda dc 0
xref  iref reference
viref iref irefp dc 0
xconr outr_p outr_n 0 converter
xconi outi_p outi_n 0 converter

* ------------------------------------------------------------
* host timing, red phase first at 10 us
* ------------------------------------------------------------
xhost pd_n ref r_led r_dark r_sub i_led i_dark i_sub host red=10u ir=510u

ecode s_code 0 vdd 0 0
rc3 s_code code3 1k
rc2 s_code code2 1k
rc1 s_code code1 1k
rc0 s_code code0 1k
xg1 rng1  level high=0
xg0 rng0  level high=0
xoff test_en tinj tcode3 tcode2 tcode1 tcode0 test_off

.control
save i(vdd) i(viref)
tran 0.2u 2.01m 0 5u
meas tran ivdd avg i(vdd) from=1.01m to=2.01m
meas tran iiref avg i(viref) from=1.01m to=2.01m
meas tran iawake avg i(vdd) from=1.02m to=1.07m
if (ivdd < 0) & (iiref > 0)
  let iavg = (iiref - ivdd) * 1e6
  let awake = -iawake * 1e6
  echo "iavg_ua = $&iavg"
  echo "awake_ua = $&awake"
end

* Code 15 against 15 uA of room light: the DAC's own current counts,
* and while asleep both halves must be off.
alter iroom dc = 15u
alter ecode gain = 1
tran 0.2u 2.01m 0 5u
meas tran ivdd15 avg i(vdd) from=1.01m to=2.01m
meas tran iiref15 avg i(viref) from=1.01m to=2.01m
meas tran iasleep15 avg i(vdd) from=1.1m to=1.25m
if (ivdd15 < 0) & (iiref15 > 0)
  let iavg15 = (iiref15 - ivdd15) * 1e6
  let asleep15 = -iasleep15 * 1e6
  echo "iavg15_ua = $&iavg15"
  echo "asleep15_ua = $&asleep15"
end
.endc
.end
