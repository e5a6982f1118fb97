puffin-tia noise: input-referred noise with the DAC's gate lines held
* ------------------------------------------------------------
* noise.sp  .noise estimate, 1 uA range, 10 uA of light, code 10
* ------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is a .noise estimate
* of a clocked circuit, taken in the awake state between refreshes.
* The held gate lines have no DC path. Each is tied through a noiseless
* 1 GOhm resistor to a source set to its tracked value, found first
* with ref high, and the operating point is checked against it. The tie
* corner is below 100 Hz, so in the band each line is held by its
* capacitance alone.
.include design/puffin_ana.spice
.include bench/tb.inc

vdd vdd 0 {vdd}

xdut pda pdk iref outr_p outr_n outi_p outi_n
+ pd_n ref rng1 rng0 code3 code2 code1 code0
+ r_led r_dark r_sub i_led i_dark i_sub
+ test_en tinj tcode3 tcode2 tcode1 tcode0 vdd 0 puffin_ana

xpd   pda pdk photodiode
iroom pdk pda dc 10u
isig  pdk pda dc 0 ac 1
xref  iref reference
xconr outr_p outr_n 0 converter
xconi outi_p outi_n 0 converter

* ------------------------------------------------------------
* held gate lines
* ------------------------------------------------------------
vhn hold_n 0 dc 0
vhp hold_p 0 dc 0
* Inner nets of the core carry the extraction's flat names (xdac_nline
* for xdac.nline), because the core is simulated as drawn.
rhn xdut.xtop.xcore.xdac_nline hold_n 1e9 noisy=0
rhp xdut.xtop.xcore.xdac_pline hold_p 1e9 noisy=0
* The unit cascode line tncu is held like the gate lines.
vhc hold_c 0 dc 0
rhc xdut.xtop.xcore.xdac_tncu hold_c 1e9 noisy=0

* Latched code and range. A latch holding a zero in the operating point
* with ref low can settle at its metastable point, so each latch output
* is tied through a noiseless 100 Ohm to the level that the refresh left,
* and the tie current is printed.
eq3 s_q3 0 vdd 0 1
eq2 s_q2 0 vdd 0 0
eq1 s_q1 0 vdd 0 1
eq0 s_q0 0 vdd 0 0
rq3 xdut.xtop.xcore.xdac_q3 s_q3 100 noisy=0
rq2 xdut.xtop.xcore.xdac_q2 s_q2 100 noisy=0
rq1 xdut.xtop.xcore.xdac_q1 s_q1 100 noisy=0
rq0 xdut.xtop.xcore.xdac_q0 s_q0 100 noisy=0
rr1 xdut.xtop.xcore.xfb_q1 0 100 noisy=0
rr0 xdut.xtop.xcore.xfb_q0 0 100 noisy=0

* The wake timers' outputs are tied high the same way: without the ties
* the held-state operating point fails gmin stepping and the transient
* fallback lands with the outputs at the rails.
rtr xdut.xtop.rdy vdd 100 noisy=0
rtt xdut.xtop.trimmed vdd 100 noisy=0
rtn xdut.xtop.run vdd 100 noisy=0

* The default gmin of 1 pS across each junction would pull a held line
* through its tie by millivolts.
.option gmin=1e-15

* ------------------------------------------------------------
* static controls: awake, released, strobes idle
* ------------------------------------------------------------
xpdn pd_n level high=1
eref s_ref 0 vdd 0 1
rref s_ref ref 1k
ec3 s_c3 0 vdd 0 1
ec2 s_c2 0 vdd 0 0
ec1 s_c1 0 vdd 0 1
ec0 s_c0 0 vdd 0 0
rc3 s_c3 code3 1k
rc2 s_c2 code2 1k
rc1 s_c1 code1 1k
rc0 s_c0 code0 1k
xg1 rng1  level high=0
xg0 rng0  level high=0
xrl r_led  level high=0
xrd r_dark level high=0
xrs r_sub  level high=0
xil i_led  level high=0
xid i_dark level high=0
xis i_sub  level high=0
xoff test_en tinj tcode3 tcode2 tcode1 tcode0 test_off

* ngspice has no noise analysis with the KLU solver set for the other
* benches, so this one uses the sparse solver.
.options sparse

.control
foreach code 10 15
  if $code = 15
    alter iroom dc = 15u
    alter ec2 gain = 1
    alter ec0 gain = 1
    alter eq2 gain = 1
    alter eq0 gain = 1
    set tag = 15
  else
    set tag = ""
  end

* tracked values, lines connected to their references
  alter eref gain = 1
  op
  let tracked_n = v(xdut.xtop.xcore.xdac_nline)
* The P line is open from rdy on, so its tracked value is tp, from which it
* is refreshed before the servo trims it; the trim is left out here.
  let tracked_p = v(xdut.xtop.tp)
  let tracked_c = v(xdut.xtop.xcore.xdac_tncu)
  set tracked_n = "$&tracked_n"
  set tracked_p = "$&tracked_p"
  set tracked_c = "$&tracked_c"
  alter vhn dc = $tracked_n
  alter vhp dc = $tracked_p
  alter vhc dc = $tracked_c

* held state, checked against the tracked values
  alter eref gain = 0
  op
  let hold_n_mv = 1e3*(v(xdut.xtop.xcore.xdac_nline) - $tracked_n)
  let hold_p_mv = 1e3*(v(xdut.xtop.xcore.xdac_pline) - $tracked_p)
  let input_cm = (v(pda) + v(pdk))/2
  let tie = abs(v(xdut.xtop.xcore.xdac_q3) - v(s_q3)) + abs(v(xdut.xtop.xcore.xdac_q2) - v(s_q2))
  let tie = tie + abs(v(xdut.xtop.xcore.xdac_q1) - v(s_q1)) + abs(v(xdut.xtop.xcore.xdac_q0) - v(s_q0))
  let tie = tie + abs(v(xdut.xtop.xcore.xfb_q1)) + abs(v(xdut.xtop.xcore.xfb_q0))
  let tie_na = tie/100*1e9
  echo "hold{$tag}_n_mv = $&hold_n_mv"
  echo "hold{$tag}_p_mv = $&hold_p_mv"
  echo "input{$tag}_cm_v = $&input_cm"
  echo "tie{$tag}_na = $&tie_na"

  noise v(xdut.tia_p, xdut.tia_n) isig dec 50 1k 10k
  let in_pa = inoise_total/sqrt(9e3)*1e12
  echo "in{$tag}_pa = $&in_pa"
end
.endc
.end
