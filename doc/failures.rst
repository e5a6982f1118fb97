.. ------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ------------------------------------------------------------

==========================
puffin-tia design failures
==========================

Each entry gives the block, what failed, its cause and the fix. Entries
are kept after the fix so that the same slip is not made twice. Figures in
sections 1 to 3 come from the blocks' own test decks at the time of the
failure, which were run while each block was designed and are not kept in
the repository. Figures in section 4 come from the receiver's benches in
bench/ at the corner named, and those in section 6 from block runs of the
extracted core that are not kept in the repository.

1 Transimpedance stage and bias
===============================

1.1 tia_ota: output common mode 66 mV off
  The PMOS mirrors were narrow and ran at unequal drain voltages, so their
  ratios were off. The mirrors were widened with L = 2 and the CMFB mirror
  width was trimmed.

1.2 tia_ota: second stable state with every node at vdd
  With the input pair off, the first stage sat low and held the outputs at
  vdd, and the operating point found this state at ss_cold. A 1 uA PMOS
  bypass into each first-stage output removes the state.

1.3 bias: rdy rose 0.3 us after wake
  A strong start-up device overdrove the beta multiplier (31 uA overshoot)
  and charged the rdy timer early. The start-up device is now weak
  (W = 0.42, L = 8).

1.4 bias: start-up at ss_cold stopped with "timestep too small"
  With L = 20 the start-up device was too slow at ss_cold, internal nodes
  went negative and the transient failed. L = 8 starts cleanly.

1.5 bias: vcm driven above vdd at wake, latching the stage
  The NMOS follower could not sink the charge that Cf injects from the
  clamped inputs. vcm is now driven by a class-AB follower with an lvt PMOS
  sink device and its replica.

1.6 bias: 1.25 uA drawn in power-down
  A gate was pulled to vdd while the bulk of the replica device sat lower,
  which forward-biased a junction. The gate is now pulled to vss.

1.7 tia_ota: common-mode loop margin of 40 degrees
  Poles at the CM sense node and at the CMFB mirror sat near the crossover.
  0.5 pF across each sense resistor and a smaller sense pair restore it.

1.8 tia_fb: 44 degrees on the 10 uA range at ss_cold
  The Cf switches were too resistive and the GBW too high. The Cf switches
  were widened and the Miller capacitors raised from 3.5 to 4.6 pF.

1.9 startup bench: settled current drifted about 1 %
  The default relative tolerance was too coarse for a 2 % band. The bench
  sets reltol = 1e-4.

1.10 bias: 118 nA drawn asleep at ff_hot
  Minimum-length pfet_01v8 devices that are off while asleep leak about
  29 nA each at 70 C. They are now L = 0.35, and the bias draws 0.43 nA
  asleep at ff_hot (startup bench).

1.11 tia_fb: 338 nA of static current at ff_hot
  The same leakage, in the range logic's minimum-length pfets. They are
  now L = 0.35 (0.22 nA).

1.12 bias: servo interval of 1.58 us at ff_hot and 2.61 us at ss_cold
  The timer copied for the servo interval tripped near vdd/2, and its
  charging current (proportional to T/R) and the MIM corner spread its
  delay by 1.65 times. Each of the two later timers now detects its ramp
  with an lvt pfet against a small sink, which trips at vdd - Vsg, low at
  ss_cold and high at ff_hot, and runs from a mirror of its own. The
  interval is now 2.35, 2.19 and 1.90 us at ss_cold, tt and ff_hot. A
  standard pfet detector was tried first and followed the supply
  (1.74 to 2.57 us from 1.62 to 1.98 V at tt).

1.13 bias: bias current dipped 1.9 % during the timer ramps
  The timers' charging devices drew gate charge from the bias mirror as
  they left saturation, and one mismatch sample took 7.06 us to start.
  The timers now have their own mirror.

1.14 tia_fb: range switches added 1.05 % to Rf at ss_cold
  Body effect at the 0.75 V input level left the transmission gates
  nearly off. Each switch is now one lvt nfet (W = 13, 32 and 64), which
  adds 0.14 % at ss_cold.

1.15 bias: rdy came before the DAC's P line was linked at ff_hot
  Timer 1 is timed by a current and the DAC's wake delay by an RC, and the
  two spread differently, so at ff_hot rdy rose 0.23 us after the wake
  delay, with tp and vcm still settling (imbalance bench 323 nA at
  ff_hot). rdy now also waits for an RC delay of twice the DAC's, built
  from the same resistor and capacitor types. rdy moved from 1.35 to
  2.0 us at ff_hot and from 1.84 to 2.45 us at tt.

1.16 bias: vcm sagged 8 mV when the photodiode tie opened
  The vcm buffer idled at 2 uA, so the tie current lifted vcm until rdy
  while vtie kept that level, and the servo trimmed against it. The
  buffer now idles at 10 uA and the sag is 0.6 mV at tt and about 1 mV at
  ff_hot. The imbalance bench reads 27 nA at tt, -43 nA at ss_cold and
  119 nA at ff_hot, down from 42, -60 and 283 nA.

1.17 tia_ota: output common mode 14.6 mV below vcm at ff_hot
  The servo nulls the tie current with vtie at vcm, so the strings keep
  twice this offset over Rf, about 66 nA at ff_hot (0.4 mV above vcm at
  tt, 3.7 mV below at ss_cold). The gain from the CMFB's error voltage to
  the output common mode is only about 1, so any error in the ratio of
  its mirror currents appears almost in full, and the width trimmed for
  zero offset at tt held at no other corner. Every CMFB mirror device is
  now a unit in the same model bin as the device it copies, the tail
  copies MT/2 + MAL (21 uA), and the error pair runs at the input pair's
  current density. The imbalance bench on the drawn core reads 37.1,
  -50.1 and 73.7 nA at tt, ss_cold and ff_hot, and 78.0 nA at 3 sigma
  under mismatch, against 27.3, -43.0, 119.4 and about 108 nA before.
  ff_hot and mismatch are still open. A tie of the shorted inputs to the
  sensed output common mode during the servo, in place of vcm, would
  remove the term altogether.

1.18 tia_ota: CMFB tail in triode at ss_cold
  With the 21 uA tail, a small error pair (W/L 3/1 to 24/3) lifted the
  tail's drain to 1.54 V at 1.62 V, and the CM offset read -16 to -80 mV
  in the stage's own bench. The pair now runs at the input pair's current
  density (4 x 20/1 a side, lvt), which gave -1.3 mV.

1.19 tia_ota: CM margin of 54 degrees with a larger pair on the old tail
  A 2 x 20/2 error pair on the old 8 uA mirror only brought the ff_hot
  offset from -14.7 to -6.2 mV and raised the CM crossover from 2.28 to
  3.43 MHz, which left 54.4 degrees. It was not kept.

2 DAC and test mirror
=====================

2.1 idac: P output switch dropped 0.43 V at ss_cold
  The switch sat at the drain and starved the cascode (I_P 0.6 % low). It
  now sits between the mirror and the cascode, where it sees full Vsg. An
  lvt switch at the drain had leaked 0.42 uA at ff_hot.

2.2 idac: I_P 0.5 % high at ff_hot
  The lvt P cascode (L = 0.5) left the reference and unit mirrors at Vsd
  24 mV apart. The cascode is now W = 16, L = 2, and the bias resistors were
  raised to give both mirrors more headroom.

2.3 idac: held lines drooped about 1 pA in simulation
  This was ngspice's gmin of 1 pS across each junction, not leakage, and
  the real leakage is 0.06 pA. The noise and ambient benches set
  gmin = 1e-15; the other benches that hold a line still use the default
  (see 4.17).

2.4 idac: P line lost 45 pA through its hold switch while asleep
  With the P reference off, tp drifted toward vdd. The P diode is now opened
  while asleep, so tp is held on its own gates, and the hold switch is a
  transmission gate.

2.5 idac: P line failed to resettle within one ref after a sleep
  Sleep moves the held lines by tens of millivolts, and reconnecting them
  disturbed tn and tp (1 % error with about 20 pF of gate load). The P unit
  was reduced to W = 2, L = 10, the P reference runs at 2 uA, and the hold
  switch closes 0.85 us after wake. The error is now below 0.07 %.

2.6 tmirror: switching kicked tn by 22 mV
  Turning the test current on and off disturbed the DAC's references. The
  current is now steered to a dump path while tinj is low, and the kick is
  below 0.5 mV.

2.7 tmirror: one-sigma mismatch of 1.11 % (P) and 0.63 % (N)
  Each half was one device, against a budget of 0.5 %. Each half is now a
  stack of separate unit instances, eight P and four N, drawn as facing
  pairs for a common-centroid layout, and the mismatch is 0.30 % on each
  half (200 samples at tt, tmirror alone).

2.8 tmirror: stacked units 1.7 % (N) and 2.6 % (P) low
  In the kit's models a two-high stack carries less than one device of
  twice the length. The unit lengths were trimmed to 19.7 um (N) and
  19.5 um (P), which leaves every corner within 0.56 % of the reference.
  Wider N units were tried and rejected: the narrow-width effect moved
  them by +7.1 % at ss_cold and -4.6 % at ff_hot.

2.9 tmirror: P half 0.64 % high at tt and 0.92 % at ff_hot
  Its switch and cascode ran at half the reference's current density, so
  the mirror's drain sat 35 to 40 mV from the reference's. They are now
  W = 1 and W = 8, as in the reference.

2.10 idac: code raced through both latches on the fall of ref
  A code changed 50 ns after ref rose went through the master and the
  slave when ref fell, because one loaded inverter pair gave ck and ckb an
  overlap of about 1 ns (capture bench, 4 phases of 5 wrong at tt). The
  master now opens only while the receiver sleeps and closes on the rise
  of ref, and the slave opens on a NOR of ckb and the master's enable, so
  the two never conduct together. The hold case keeps its code at every
  corner.

2.11 idac: the servo left I_P - I_N equal to the strings' current
  While the servo runs, the feedback strings carry 2 (Vocm - vtie)/Rf into
  the shorted inputs, and the servo nulls that current with the DAC's.
  vcm sags when the tie opens (8 mV at tt, 25 mV at ff_hot), and at
  ff_hot rdy comes 1.4 us after wake, before the P line has been linked to
  its reference. The imbalance bench read 42 nA at tt and 283 nA at
  ff_hot. An integrating servo rang within its 2 us window (+351 nA and
  +125 nA in block runs), and ending the P precharge earlier made ff_hot
  worse (337 nA).

2.12 idac: first LED phase after power-up 7 to 8 % low
  The held unit cascode gate line tncu settles near tnc (1.105 V at tt)
  during the supply ramp, but after a real sleep it sits about 0.31 V
  lower, because entering sleep kicks it down and waking kicks it back
  up. At the first wake the same kick lifts it to 1.73 V, and when its
  link closes at wake_n it dumps that charge into tnc while the N line is
  tied to tn. tn rises 42 mV and recovers with a time constant of about
  1 us (about 5 pF on the N line), so the N line is held 0.7 mV high at
  tt and 1.5 mV high at ss_cold, and the servo sets the P line low to
  match. The schematic's output read 474.5 mV against 508.9 mV steady at
  tt, and the drawn core's 464.4 mV against 506.7 mV. Linking tncu later
  moved the held N line by 3.9 mV through the array, linking it from wake
  gave no gain, and a precharge follower on tncu brought it within 3 mV
  but showed that the N precharge cannot lift the N line from its
  power-up level to tn within 0.8 us (60 mV short at ss_cold, through two
  W = 0.42 switches in series). Widening those switches left the P line
  1.6 mV high at ss_cold. It is open.

3 Subtractor
============

3.1 fc_ota: output common mode stuck at 0.58 V
  The folding sources and the tail came from mirrors of different widths,
  which fall in different model bins, so the folded current came out equal
  to the tail current. Every mirror is now built from identical 1 uA units
  as separate instances.

3.2 fc_ota: current sinks in triode
  The cascode bias diodes were too strong (Vds of 75 mV on the sinks). They
  were made weaker (W = 0.42, L = 4 and L = 2).

3.3 fc_ota: common mode drifted to 0.97 V at a 1 V result
  The undegenerated CM sense pairs saturate beyond about 0.1 V of
  differential swing and lose the common mode. The pairs were split and
  degenerated by 1 MOhm of res_high_po, with lvt loads. At ss_cold a 1 V
  result is still 0.33 % low, which is listed as open.

4 Testbenches
=============

4.1 noise: latch held at its metastable point
  In the operating point with ref low, a latch holding a zero settled at
  mid-supply, which left the DAC code wrong and the inputs at a rail. The
  bench now ties each latch output to its refreshed level through a
  noiseless 100 Ohm and prints the tie current, which is below 1 nA.

4.2 noise: held gate lines pulled by gmin
  The default gmin moved each held line by about 70 mV through a 1 TOhm
  tie. The bench sets gmin = 1e-15.

4.3 noise: held lines 60 mV off at ff_hot
  At 70 C the real leakage of a held line (about 0.06 pA) moved it 60 mV
  through a 1 TOhm tie, and the inputs went to a rail. The tie is now
  1 GOhm, whose corner lies below the band.

4.4 ambient: subtracted output alternated by 5 mV between time steps
  Trapezoidal integration rang on the held subtractor output at the 1 us
  step limit, so a reading depended on which step it fell on. Every run
  now uses Gear integration, and the output is flat to 0.01 mV.

4.5 tester: Icarus stopped on time reversal
  d_cosim cuts an analog step back when the sequencer's output arrives
  sooner than its output delay, and Icarus had already run past that time.
  The output delay was made 2 us, longer than the 1 us step limit, which
  the outputs can afford because they change while the receiver sleeps.
  With the 5 us step limit of 4.19 it is 10 us.

4.6 tester: ten times slower than the cycle bench
  The host's 1 MHz clock was an analog pulse, and each of its 4,000 edges
  cut the time step. The clock reaches only the sequencer, so it is now
  made in the event domain.

4.7 tester: second transient after a reset crawled
  The external-current reading was a second transient after a reset, and
  with d_cosim loaded it ran at a fifth of a core for over ten minutes. Both
  readings now come from one transient, with the external current first
  and then the sequencer released from reset in test mode (one cycle of
  each since 4.19).

4.8 wakeup: a 12 ms run with 0.2 us steps crawled
  Pulse sources that placed breakpoints every 0.2 us while awake, meant to
  let the 10 ms of sleep run at a coarse step, made ngspice restart with a
  tiny step after each breakpoint, and the run at tt had not finished
  after 10 minutes. The bench was given a 1 us step limit throughout, as
  the cycle bench had, and ran in about 6 minutes at tt (5 us since 4.19).

4.9 wakeup: a wake that never settled stopped the measurement
  At ss_cold the first LED phase after power-up stayed 1.4 % below the
  steady output for its whole window, and the settling measurement raised
  an error, so the row printed no value. Such a wake now counts as its
  whole window (60 us, a lower bound) and is flagged unsettled_NAME.

4.10 stab: ranges measured in the wrong order
  With the range captured by flip-flops, static rng levels with ref high
  no longer select a range in an operating point. The bench ties each
  flip-flop output to its rng level through a noiseless 100 Ohm.

4.11 noise: 24.7 pA/rtHz from an operating point at the rails
  With the new wake timers the held-state operating point failed gmin
  stepping, and the transient fallback settled with the outputs at the
  rails. The bench ties rdy, trimmed and run high through noiseless
  100 Ohm, and reads 1.24 pA/rtHz at tt again.

4.12 noise, stab and core_loop: ties on inner nets missed the drawn core
  The extracted core is one flat subcircuit whose inner nets are named
  xdac_nline, not xdac.nline, so the benches' ties and probes made new
  floating nodes. The held lines went free in the noise bench, the inputs
  sat at 1.04 V and the noise read 37 to 183 pA/rtHz. The benches now use
  the flat names.

4.13 stab and tester: runs stopped at the 30-minute limit
  With the core extracted, ngspice runs about twice as long (a 0.2 ms
  window of the capture bench took 106 s against 54 s on the schematic),
  and on a loaded machine the stab and tester runs passed signoff's
  default limit of 30 minutes and gave no value. The transient and stab
  benches now allow 60 minutes a run, the tester 90 and stab 120 (its
  ss_cold run on the drawn core took about 45 minutes).

4.14 stab: operating points in states the receiver never reaches
  Each ac analysis starts from a DC solution, in which the held gate
  lines and the DAC's logic have no defined state. On the drawn core the
  solution differed between ranges: at tt the 10 uA range gave a loop
  gain below 1 at every frequency, and at ss_cold the 1 and 2 uA ranges
  crossed over near 4 kHz, which read as 47.7 degrees on the 10 uA range.
  Each operating point now comes from a 30 us transient with the receiver
  awake (optran). In that transient ref never rises after a sleep, so the
  DAC's code flip-flops kept whatever state they came up in; at ff_hot
  that was code 8, which saturated the 1 uA range. Their outputs are tied
  to code 0 through 100 Ohm, as the range flip-flops' already were.

4.15 every bench: ngspice's default solver on the extracted core
  With the default sparse solver, a stab run's operating points fell back
  to true gmin stepping and the run took over 40 minutes. KLU factors the
  extracted core's matrix about 4.7 times faster (a 60 us window of the
  capture bench took 35 s against 74 s), and it is now set for every
  simulation except the noise bench's.

4.16 noise: no noise analysis with KLU
  ngspice 45 refuses a noise analysis under the KLU solver ("not (yet)
  supported"), so with KLU set for every simulation the noise bench gave
  no figure. The noise bench sets the sparse solver in its own deck.

4.17 ambient: shift that grew with the code came from the simulator
  The ambient shift read 3.23 mV at tt and 5.04 mV at ff_hot on the drawn
  core, and 1.93 mV on the schematic at tt, growing with the code. Unit
  copies on the held lines showed the dark phase's DAC current about
  0.3 nA a unit above its LED phase's. ngspice's default gmin of 1 pS
  across every junction drained the held P line by about 0.4 pA at tt,
  some 500 times the kit's own junction leakage (about 2 fA a junction),
  and the default reltol left a charge error of 11 to 16 uV on the N line
  at each sleep and wake. The servo, the hold switches' release, the N
  link's timing and the dump showed no part in it. The ambient bench now
  sets gmin = 1e-15 and reltol = 1e-4, and the drawn core reads 0.92,
  1.07 and 0.65 mV at tt, ss_cold and ff_hot. A run takes about three
  times as long (30 minutes at ss_cold on a loaded machine). The other
  benches that hold the lines across a pair keep the default gmin, which
  is a small error on each of them. Note 2.3 had already found the gmin
  drain, but only the noise bench had taken the fix.

4.18 imbalance: 10 nA from the time step
  With its step limit raised from 0.2 to 1 us to save time, the imbalance
  bench read 83.3 nA at ff_hot against 73.7 nA (and 29.2 against 27.3 nA
  at tt with 5 us). Rf read the same within 0.2 %, but the inputs' offset
  from the output common mode moved from 16.3 to 18.5 mV, so the held
  lines came out of the sleep with a different charge, as in 4.17. The
  bench keeps its 0.2 us limit.

4.19 CI stopped at its 2-hour limit
  With the core extracted, a clean-clone CI run had not finished the
  receiver's sign-off after 7,200 s. Beside 4.14 and 4.15, the cycle and
  tester benches now read one cycle after their warm-up pair (the tester
  runs 2.33 ms, not 4.01 ms, and its first test-mode phase read within
  0.012 % of its third at tt), and the cycle, split, fullscale, power,
  wakeup, capture and tester benches use a 5 us step limit, where sleep
  dominates. The cycle bench moved by less than 0.05 % with it. The
  clean-clone CI run of c86b34f took 5,895 s, still far above 30 minutes.

5 Layout
========

Figures in this section come from signoff's DRC and LVS of each block
drawn alone, and of the assembled core.

5.1 idac: P diffusion more than 15 um from an N tap
  One 12-row P unit array left its middle rows too far from the ring's
  N tap (latch-up rule LU.3). The array is now two 6-row blocks with
  abutting rings, their gates bridged across the rings on metal1.

5.2 idac: small metal1 holes between gate strips
  Joining the gate strips above and below every row of the unit arrays
  closed rings of metal1 around the drain stripes, leaving holes under
  0.14 um^2. Only the top strips are joined, each linked to the next
  row's bottom strip.

5.3 idac: reference gates tied to the held lines
  XMnref and XMpref take their gates from tn and tp, not from the held
  lines, and the first array drew them with the units (LVS). They now
  form a gate class of their own, led out on metal3 over fingers that
  carry no drain.

5.4 idac: P held line split in two
  Rows 6 and 7 of the P array shared no live finger, so pline broke
  between the two blocks (LVS). The P array has a slot map of its own,
  with XMpref in the end rows.

5.5 idac: trim capacitor read as two capacitors
  The kit's generator for a 2 x 2 MIM array joins only each column, and
  its top-plate metal4 stops about 1 um inside the cell. The bottom
  plates are now joined on metal3 in the gaps and the top plates by a
  metal4 bridge.

5.6 idac: resistors across a capacitor edge
  Poly, metal1 and diffusion may not straddle a MIM edge (capm.10), and
  metal2 under a MIM needs 1.2 um spacing (capm.2b). The timer resistors
  sit wholly inside their capacitors and are fed on metal2 at that
  spacing, and pdk moved 0.1 um to 134.5 um.

5.7 idac: transmission-gate gate lines shorted
  Where the nfet's gate track lay above the pfet's, the two gate lines
  overlapped and shorted ck to ckb (LVS, not DRC). Each clock net now has
  two tracks, each gate takes the nearer one, and the script stops on any
  assignment that could short two nets.

5.8 tia_core: tia_ota placed at twice its offset
  getcell takes the parent point in Magic's internal units, which the
  kit's generators set to 0.005 um, so the first assembly put tia_ota at
  (105, 24) instead of (52.5, 12). Each block is now placed at the origin
  and moved with move to in microns.

5.9 tia_core: small metal3 pads and crowded pin vias
  The supply via stacks left metal3 pads under 0.24 um^2, and vias placed
  on the edge of idac came within 0.3 um of its own metal3. The stacks get
  full metal2 and metal3 pads, and each pin via sits 0.6 um outside the
  block on a short stub.

5.10 idac: nwell gaps beside wide pfets
  A W = 2 pfet's own nwell reached below its row's nwell, and the follower
  pfets and the P reference sat 0.45 um from the next well (nwell.2a,
  hvi.5). The row wells are drawn lower and adjacent wells are joined.

5.11 idac: metal3 tap too close to a capacitor
  The tap proc used on the MIM plates left a metal3 pad under 0.24 um^2
  and 1.26 um from the next capacitor (capm.11 needs 1.34 um). The plates
  are tapped with explicit via3 and metal3 drops clear of the MIM edge.

5.12 idac: resistor rings overlapped and a resistor lay off its stripes
  Guard rings of separate resistor cells may not overlap, and one
  resistor's taps were placed 0.4 um off its stripes, which left it open.
  The rings are spaced and joined on metal1, and a labelled extraction
  checks every tap.

5.13 tia_ota: CMFB tail's ring overlapped its neighbour's
  Drawn as five fingers, MTC's well tap and source ring overlapped MT's
  (licon.1, licon.2, met1.2, met1.3), and moving it apart left a well
  notch under the rail (nwell.2a, hvi.5, met1.3a). The wells of MT, MTC
  and MAL2, and of MAL1 and M7, are now joined and the notch is filled.

6 Ports and timing
==================

6.1 README: setup and hold too short for the capture flip-flops
  The ports section gave 0.5 ns of setup and 1 ns of hold for code, tcode
  and test_en, and 1 ns and 0 ns for rng, at every corner. Block runs of
  the extracted idac and tia_fb of d71e02e, each input driven through a
  sky130_fd_sc_hd__buf_2 and changed twice to three distinct values,
  captured the later value at ss_cold (code, tcode and test_en, and
  test_en at tt too), and took a range bit that rose at the edge at tt,
  ss_cold and ff_hot. The DAC's master latches close only after ref has
  set the led latch and passed two more minimum inverters, test_en reaches
  the tcode select through two minimum inverters that drive sixteen mux
  gates, and the range master's PMOS is driven by refd, the second
  inverter after ref. The capture bench had changed code and rng 50 ns
  from the edge, so it never tried the stated times. In the block runs
  5 ns of setup and 10 ns of hold were enough for every DAC case, and
  0.25 ns of hold for the range. The README now gives 50 ns on each side,
  the times of the capture bench, which runs the top level where ref also
  drives tia_fb and reaches the DAC later.

6.2 README: the sequencer's clock and reset were not given
  seq never sees ref. It counts wakes from its reset and injects in the
  first and third of every four, so a tester that releases reset while
  the receiver sleeps before a dark phase gets tinj in both dark phases,
  and the test-mode result changes sign (the tester row would then read
  about -200 %, a case that was not simulated). The tester bench releases reset just before an LED phase, so
  it never showed this. The README now gives the clock and when reset
  must be released.
