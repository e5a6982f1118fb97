puffin-tia core_loop: loop gain of the drawn core with its bias
* ------------------------------------------------------------
* core_loop.sp  tia_core and bias alone, 30 pF photodiode
* ------------------------------------------------------------
* Double injection at the oa/fb port pair as in stab.sp, on the 1 uA
* and 10 uA ranges, differential and common mode.
.include design/tia_core.spice
.include build/xschem/bias.spice

vdd vdd 0 {vdd}

xcore pda pdk oa_p oa_n fb_p fb_n iref ref pd_n rdy trimmed run vcm ib_ota
+     rng1 rng0 code3 code2 code1 code0 test_en tcode3 tcode2 tcode1 tcode0
+     tn tnc tp tpc vdd 0 tia_core
xbias pd_n vcm rdy trimmed run ib_ota ib_fcr ib_fci vdd 0 bias

* ------------------------------------------------------------
* photodiode, reference and the loads the core drives
* ------------------------------------------------------------
cpd   pdk pda 30p
idark pdk pda dc 100p
iref  0 iref dc 1u
rsrc  iref 0 1g
* subtractor inputs, two channels of 2 pF a side
cinp fb_p 0 4p
cinn fb_n 0 4p
* the test mirror's gates
ctn tn 0 0.2p
ctp tp 0 0.2p
* the subtractors' bias mirrors
xlfcr ib_fcr ib_fcr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0 mult=1
xlfci ib_fci ib_fci vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0 mult=1

* ------------------------------------------------------------
* probes
* ------------------------------------------------------------
vtp fb_p oa_p dc 0 ac 0
vtn fb_n oa_n dc 0 ac 0
itp 0 oa_p dc 0 ac 0
itn 0 oa_n dc 0 ac 0

* ------------------------------------------------------------
* static controls through 1 kOhm
* ------------------------------------------------------------
epd  s_pd  0 vdd 0 1
eref s_ref 0 vdd 0 1
er1  s_r1  0 vdd 0 0
er0  s_r0  0 vdd 0 0
elo  s_lo  0 vdd 0 0
rpd  s_pd  pd_n    1k
rref s_ref ref     1k
rr1  s_r1  rng1    1k
rr0  s_r0  rng0    1k
rc3  s_lo  code3   1k
rc2  s_lo  code2   1k
rc1  s_lo  code1   1k
rc0  s_lo  code0   1k
rte  s_lo  test_en 1k
rt3  s_lo  tcode3  1k
rt2  s_lo  tcode2  1k
rt1  s_lo  tcode1  1k
rt0  s_lo  tcode0  1k

* The code and range flip-flops can settle anywhere in an operating
* point, so each output is tied to its level through a noiseless 100 Ohm.
* Inner nets of the core carry the extraction's flat names (xdac_nline
* for xdac.nline), because the core is simulated as drawn.
rq3  xcore.xdac_q3 s_lo 100 noisy=0
rq2  xcore.xdac_q2 s_lo 100 noisy=0
rq1  xcore.xdac_q1 s_lo 100 noisy=0
rq0  xcore.xdac_q0 s_lo 100 noisy=0
rr1q xcore.xfb_q1  s_r1 100 noisy=0
rr0q xcore.xfb_q0  s_r0 100 noisy=0

.control
set wr_vecnames
set wr_singlescale
foreach range 1 10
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
    wrdata {$mode}_r{$range}.dat t.re t.im
    alter itp acmag = 0
    alter itn acmag = 0
  end
end
.endc
.end
