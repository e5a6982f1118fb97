* bias start-up from pd_n and from a supply ramp
* ------------------------------------------------------------
* startup.sp  bias start-up, wake sequence and sleep current
* ------------------------------------------------------------

* ------------------------------------------------------------
* supply and wake input
* ------------------------------------------------------------
vsup    vdd    0     pwl(0 {vdd} 1 {vdd})
vset    vset   0     {vdd}
vwake   wake   0     pwl(0 0 1u 0 1.005u {vdd} 18u {vdd} 18.005u 0)
rwake   wake   pd_n  1k

* ------------------------------------------------------------
* cell under test
* ------------------------------------------------------------
xbias   pd_n vcm rdy trimmed run ib_ota ib_fcr ib_fci vdd 0 bias

* ------------------------------------------------------------
* loads
* ------------------------------------------------------------
* Diode-connected PMOS stand for the receiving OTA mirrors.
vota    vdd    sota  0
xlota   ib_ota ib_ota sota sota sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1
xlfcr   ib_fcr ib_fcr vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0 mult=1
xlfci   ib_fci ib_fci vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0 mult=1
cvcm    vcm    0     5p
crdy    rdy    0     20f
ctrim   trimmed 0    20f
crun    run    0     20f

* Tighter reltol: at the default the settled ib_ota wanders by about 1 %,
* which is half of the 2 % settling window.
.option reltol=1e-4

.control
save v(pd_n) v(rdy) v(trimmed) v(run) v(vcm) v(vset) i(vota) i(vsup)
set ok = 1

* ------------------------------------------------------------
* run 1: pd_n high from 1 us to 18 us, then asleep
* ------------------------------------------------------------
tran 5n 24u
let vs = v(vset)[0]
let half = vs/2
let ib = i(vota)
let t_wake = -1
let t_set1 = -1
let t_rdy = -1
let t_trim = -1
let t_run = -1
let t_sleep = -1
let t_rdy_off = -1
let t_trim_off = -1
let t_run_off = -1
let i_end1 = -1
let i_sleep = 1
let v_high = 1
meas tran t_wake when v(pd_n)=half rise=1
meas tran i_end1 find ib at=15u
let err1 = abs(ib/i_end1 - 1)
meas tran t_set1 when err1=0.02 fall=last to=17u
meas tran t_rdy when v(rdy)=half rise=1
meas tran t_trim when v(trimmed)=half rise=1
meas tran t_run when v(run)=half rise=1
meas tran t_sleep when v(pd_n)=half fall=1
meas tran t_rdy_off when v(rdy)=half fall=1
meas tran t_trim_off when v(trimmed)=half fall=1
meas tran t_run_off when v(run)=half fall=1
meas tran i_sleep avg i(vsup) from=21u to=24u
let v_any = max(max(v(rdy), v(trimmed)), v(run))
meas tran v_high max v_any from=19u to=24u
if t_wake < 0 or i_end1 <= 0 or t_set1 < 0 or t_rdy < 0 or t_trim < 0 or t_run < 0
  set ok = 0
end
if t_sleep < 0 or t_rdy_off < 0 or t_trim_off < 0 or t_run_off < 0
  set ok = 0
end
let start1 = (t_set1 - t_wake)*1e6
let rdy_us = (t_rdy - t_wake)*1e6
let trimmed_us = (t_trim - t_rdy)*1e6
let run_us = (t_run - t_trim)*1e6
let off_ns = (max(max(t_rdy_off, t_trim_off), t_run_off) - t_sleep)*1e9
let asleep_na = abs(i_sleep)*1e9
let asleep_mv = v_high*1e3
set start1 = $&start1
set rdy_us = $&rdy_us
set trimmed_us = $&trimmed_us
set run_us = $&run_us
set off_ns = $&off_ns
set asleep_na = $&asleep_na
set asleep_mv = $&asleep_mv
set vs = $&vs

* ------------------------------------------------------------
* run 2: supply ramps from 1 us to 2 us with pd_n high
* ------------------------------------------------------------
alter @vsup[pwl] = [ 0 0 1e-6 0 2e-6 $vs ]
alter @vwake[pwl] = [ 0 0 1e-6 0 2e-6 $vs ]
tran 5n 16u
let ib = i(vota)
let t_set2 = -1
let i_end2 = -1
meas tran i_end2 find ib at=15u
let err2 = abs(ib/i_end2 - 1)
meas tran t_set2 when err2=0.02 fall=last
if i_end2 <= 0 or t_set2 < 0
  set ok = 0
end

* ------------------------------------------------------------
* report
* ------------------------------------------------------------
if $ok = 1
  let start1 = $start1
  let start2 = (t_set2 - 1e-6)*1e6
  let start = start1
  if start2 > start1
    let start = start2
  end
  echo "start_us = $&start"
  echo "rdy_us = $rdy_us"
  echo "trimmed_us = $trimmed_us"
  echo "run_us = $run_us"
  echo "off_ns = $off_ns"
  echo "asleep_na = $asleep_na"
  echo "asleep_mv = $asleep_mv"
  echo "wake_us = $start1"
  echo "ramp_us = $&start2"
else
  echo "startup: a measurement failed"
end
.endc
.end
