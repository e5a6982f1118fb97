puffin-tia stab: loop gain of the transimpedance stage and the subtractor
* ------------------------------------------------------------
* stab.sp  double injection at the oa/fb and ro/outr port pairs
* ------------------------------------------------------------
* Each loop is opened by a 0 V source (series voltage injection) and
* a current source (shunt injection) on each side of a port pair.
* Driven in anti-phase they give the differential loop, in phase the
* common-mode loop. T = (Tv*Ti - 1)/(Tv + Ti + 2), after Middlebrook.
.include design/puffin_ana.spice
.include bench/tb.inc

vdd vdd 0 {vdd}

xdut pda pdk iref oa_p oa_n fb_p fb_n ro_p ro_n outr_p outr_n
+ outi_p outi_n outi_p outi_n
+ pd_n ref rng1 rng0 code3 code2 code1 code0
+ r_led r_dark r_sub i_led i_dark i_sub
+ test_en tinj tcode3 tcode2 tcode1 tcode0 vdd 0 puffin_open

* ------------------------------------------------------------
* photodiode, altered to a bare pad for the open-pin loops
* ------------------------------------------------------------
cpd   pdk pda 30p
idark pdk pda dc 100p
cpada pda 0 1p
cpadk pdk 0 1p
xref  iref reference
xconr outr_p outr_n 0 converter
xconi outi_p outi_n 0 converter

* ------------------------------------------------------------
* probes
* ------------------------------------------------------------
vtp fb_p oa_p dc 0 ac 0
vtn fb_n oa_n dc 0 ac 0
itp 0 oa_p dc 0 ac 0
itn 0 oa_n dc 0 ac 0
vsp outr_p ro_p dc 0 ac 0
vsn outr_n ro_n dc 0 ac 0
isp 0 ro_p dc 0 ac 0
isn 0 ro_n dc 0 ac 0

* ------------------------------------------------------------
* static controls, each a fraction of vdd through 1 kOhm
* ------------------------------------------------------------
epd  s_pd  0 vdd 0 1
eref s_ref 0 vdd 0 1
er1  s_r1  0 vdd 0 0
er0  s_r0  0 vdd 0 0
erl  s_rl  0 vdd 0 1
ers  s_rs  0 vdd 0 0
eil  s_il  0 vdd 0 1
rpd  s_pd  pd_n   1k
rref s_ref ref    1k
rr1  s_r1  rng1   1k
rr0  s_r0  rng0   1k
rrl  s_rl  r_led  1k
rrs  s_rs  r_sub  1k
ril  s_il  i_led  1k
xrdk r_dark level high=0
xidk i_dark level high=0
xisb i_sub  level high=0
xc3 code3 level high=0
xc2 code2 level high=0
xc1 code1 level high=0
xc0 code0 level high=0
xoff test_en tinj tcode3 tcode2 tcode1 tcode0 test_off

* The range flip-flops hold no state in an operating point, so each
* output is tied through a noiseless 100 Ohm to its rng level.
* Inner nets of the core carry the extraction's flat names (xdac_nline
* for xdac.nline), because the core is simulated as drawn.
rq1 xdut.xcore.xfb_q1 s_r1 100 noisy=0
rq0 xdut.xcore.xfb_q0 s_r0 100 noisy=0

* The DAC's code flip-flops capture only on a rise of ref after a sleep,
* which the operating point never sees, so their outputs are tied to
* code 0 the same way. Left free, they came up with units steered into
* the inputs and saturated the 1 uA range at ff_hot.
rk3 xdut.xcore.xdac_q3 0 100 noisy=0
rk2 xdut.xcore.xdac_q2 0 100 noisy=0
rk1 xdut.xcore.xdac_q1 0 100 noisy=0
rk0 xdut.xcore.xdac_q0 0 100 noisy=0

* DC path for the red subtractor's summing nodes, which only capacitors
* reach while it subtracts; far below the loop's crossover
rdcp xdut.xsubr.xp outr_n 1e13 noisy=0
rdcn xdut.xsubr.xn outr_p 1e13 noisy=0

.control
set wr_vecnames
set wr_singlescale

* Each operating point is where a 30 us transient, awake from the
* start, leaves the receiver. A plain DC solution left the held gate
* lines and the logic free, and settled in states the receiver never
* reaches (loop gain below 1 on the 10 uA range at tt, crossovers near
* 4 kHz on the lower ranges at ss_cold).
optran 0 0 0 50n 30u 0

* ------------------------------------------------------------
* transimpedance stage: every range, photodiode and open pins
* ------------------------------------------------------------
foreach photodiode 1 0
  if $photodiode = 1
    alter cpd = 30p
    set pins = pd
  else
    alter cpd = 1e-18
    set pins = open
  end
  foreach range 1 2 5 10
    alter er1 gain = 0
    alter er0 gain = 0
    if $range = 2
      alter er0 gain = 1
    end
    if $range = 5
      alter er1 gain = 1
    end
    if $range = 10
      alter er1 gain = 1
      alter er0 gain = 1
    end
    foreach sign -1 1
      if $sign < 0
        set mode = dm
      else
        set mode = cm
      end
      alter vtp acmag = 1
      alter vtn acmag = $sign
      alter itp acmag = 0
      alter itn acmag = 0
      ac dec 20 100 1g
      let tv = -(v(oa_p) + $sign*v(oa_n))/(v(fb_p) + $sign*v(fb_n))
      set vplot = $curplot
      alter vtp acmag = 0
      alter vtn acmag = 0
      alter itp acmag = 1
      alter itn acmag = $sign
      ac dec 20 100 1g
      let iy = -(i(vtp) + $sign*i(vtn))/2
      let ti = (1 - iy)/iy
      let tv = {$vplot}.tv
      let t = (tv*ti - 1)/(tv + ti + 2)
      let t.re = real(t)
      let t.im = imag(t)
      wrdata {$mode}_r{$range}_{$pins}.dat t.re t.im
      alter itp acmag = 0
      alter itn acmag = 0
    end
  end
end
alter cpd = 30p
alter er1 gain = 0
alter er0 gain = 0

* ------------------------------------------------------------
* red subtractor: tracking, then subtracting
* ------------------------------------------------------------
foreach subtracting 0 1
  if $subtracting = 1
    alter erl gain = 0
    alter ers gain = 1
    set config = subtract
  else
    alter erl gain = 1
    alter ers gain = 0
    set config = track
  end
  foreach sign -1 1
    if $sign < 0
      set mode = dm
    else
      set mode = cm
    end
    alter vsp acmag = 1
    alter vsn acmag = $sign
    alter isp acmag = 0
    alter isn acmag = 0
    ac dec 20 100 1g
    let tv = -(v(ro_p) + $sign*v(ro_n))/(v(outr_p) + $sign*v(outr_n))
    set vplot = $curplot
    alter vsp acmag = 0
    alter vsn acmag = 0
    alter isp acmag = 1
    alter isn acmag = $sign
    ac dec 20 100 1g
    let iy = -(i(vsp) + $sign*i(vsn))/2
    let ti = (1 - iy)/iy
    let tv = {$vplot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let t.re = real(t)
    let t.im = imag(t)
    wrdata sub_{$mode}_{$config}.dat t.re t.im
    alter isp acmag = 0
    alter isn acmag = 0
  end
end
.endc
.end
