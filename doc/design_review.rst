.. ------------------------------------------------------------
.. design_review.rst  review findings, fixes and covering runs
.. ------------------------------------------------------------

=======================
puffin-tia design review
=======================

1 Review of the plan
====================

The plan was reviewed before any design work by reviewers who saw only the
requirements and the plan. Each finding below was worked as a concrete case
at the worst corner. The table gives the failing case, its severity, the fix
that was designed in, and the test or run that covers it. Figures are from
the transistor-level schematics of the leaf cells (no layout yet), in the
runs named in the last column. Unless a row says otherwise, figures come
from the CI run of ``make test`` on commit ce588c1 (2026-12-20), whose
``signoff run signoff/puffin.toml`` covered tt, ss_cold and ff_hot on the
schematics with estimated wire loads. Figures called block runs come from
the blocks' own decks while they were designed, and are not part of CI.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With the photodiode short released by pd_n alone, 5.5 uA of light
       charges the 32 pF input to about 0.86 V before the amplifier runs,
       and wake-up takes 30 to 49 us. Holding the short into a running
       amplifier drives the output to a rail.
     - Breaks the wakeup row at every corner.
     - bias gives rdy. The photodiode stays shorted and tied to vcm until
       rdy, each feedback pair is then reset at unity gain until run (about
       2 us later), and the stage is released.
     - wakeup bench, every corner. It prints the release time and the
       output just before release (release1_us, pre_release1_mv). Settling
       at tt, ss_cold and ff_hot: 11.8, 15.2 and 8.9 us against 20 us.
   * - 2
     - A filtered gate line puts 3 to 10 pA/rtHz of resistor noise on each
       input, and a slow filter takes seconds to settle.
     - Breaks the noise row.
     - No filter. Each gate line sits on a MIM capacitor, is connected to its
       reference only while ref is high, and is held through the LED phase
       and its own dark phase.
     - noise bench in the held state, with the held lines' operating point
       printed against the tracked value (hold_n_mv, hold_p_mv);
       1.24 pA/rtHz at tt, with the held lines within 0.06 mV of their tracked values at every corner. The cycle and ambient rows. The wake after 10 ms
       asleep at ff_hot has not been run yet.
   * - 3
     - The CMFB holds only the outputs, so the inputs sit at
       vcm + (I_P - I_N)·Rf/2. A 400 nA imbalance at code 10 lifts them
       112 mV at ss_cold.
     - Breaks the noise and ambient rows at ss_cold.
     - The DAC halves are matched so that I_P - I_N stays within 70 nA at
       code 15 (block runs: 14 nA at tt, 9 nA at ss_cold, 25 nA at ff_hot).
       No servo is built.
     - noise bench prints the input common mode at codes 10 and 15
       (input_cm_v, input15_cm_v) at every corner; 0.75 V at tt and ss_cold and 0.73 V at ff_hot at code 10. The
       imbalance under mismatch has not been run yet.
   * - 4
     - The standard PMOS needs about 1.0 V of Vsg at ss_cold, so an input
       pair at 0.75 V has no headroom.
     - Breaks the function at ss_cold.
     - pfet_01v8_lvt input and CM sense pairs in tia_ota. fc_ota keeps its
       inputs at vcm with lvt devices where the headroom is short.
     - function and startup rows at ss_cold; the function row gives 10.9 % at ss_cold (limit 20 %, the poly spread) and start-up 2.1 us.
   * - 5
     - With the pins open the noise gain falls from 17 to about 2, and a
       second pole near 1 MHz leaves 34 to 40 degrees.
     - Risk to the tester row and to the unity-gain reset.
     - Second pole at or above the GBW. Each range has its own Cf.
     - stab bench, pm_diff over every range with the photodiode and with
       the pins open, every corner; 68.6, 68.8 and 69.0 degrees at tt, ss_cold and ff_hot.
   * - 6
     - With fc_ota's CM sense inside the cell, a probe at the subtractor's
       port pair opens only the differential loop.
     - Risk: pm_sub would miss a loop.
     - fc_ota's CM sense reads its own port pair (cf), joined to the outputs
       in puffin_ana beyond the probe.
     - stab bench, pm_sub in the tracking and subtracting configurations,
       every corner; 89.4, 76.3 and 88.9 degrees.
   * - 7
     - At ff_hot a fixed 5 mV band accepts 1.15 % instead of 1 %, and a
       final value at 100 us falls after pd_n in the normal window.
     - Risk: the bench could pass a design that misses the row.
     - The band is 1 % of the output 100 us after pd_n rises, at the same
       corner, with pd_n held high to 100 us.
     - wakeup bench; the settling measurement is tested on a known
       exponential in tests/test_measure.py.
   * - 8
     - The first ambient split summed to 2.0 mV at nominal Rf and exceeds
       the row at ss_cold.
     - Risk to the ambient row.
     - The split is 1.5 mV at nominal Rf, the dark term is matched within
       0.05 % by identical unit capacitors, and the capacitors are 2 pF a
       side.
     - ambient row at every corner and function_mc; 1.2 mV at tt and 2.0 mV at ff_hot, but 10.0 mV at ss_cold in the run of ce588c1. The ss_cold miss came from tia_fb's idle Cf plates floating past vdd, and hold switches brought it to 0.39 mV. On the drawn core with the reworked DAC the row read 3.23 mV at tt and 5.04 mV at ff_hot (ambient runs of a clean-clone CI run of 4d9d57c that was stopped before its end), most of it from ngspice's default gmin draining the held P line and from its default reltol. With gmin = 1e-15 and reltol = 1e-4 in the ambient bench it reads 0.92, 1.07 and 0.65 mV at tt, ss_cold and ff_hot (signoff sim at 4ded48d).
   * - 9
     - The LED level is held 252 us, not 190 us.
     - Minor.
     - The droop allowance is 0.8 pA on 2 pF.
     - ambient row at ff_hot; 2.0 mV at ff_hot, met with no margin.

2 Second review of the plan
===========================

A second reading of the plan and the specification gave five more cases.
Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - After a long sleep the held gate lines are empty, and one 5 us ref
       cannot recharge them, so the DAC cancels too little for several
       cycles. The wakeup bench starts from refreshed lines and hides it.
     - Breaks the wakeup row after power-up.
     - One ref from empty reached only 81 to 93 % (N) and 69 to 84 % (P)
       of the final current at code 10 in block runs. Precharge followers
       now drive each line to its reference gate early in ref (finding 10
       of section 3).
     - wakeup row: its power-up case starts from discharged lines, and a
       case wakes after 10 ms asleep.
   * - 2
     - A P-line servo working while the unity-gain reset ties the inputs to
       the outputs cannot see the imbalance it must trim.
     - Risk, only if a servo is built.
     - The servo that mismatch made necessary (finding 11 of section 3)
       works in its own interval after rdy, with the photodiode shorted
       and the reset open.
     - imbalance and imbalance_mc rows.
   * - 3
     - Asleep with charged gate lines, the DAC keeps conducting through the
       photodiode short (11.4 uA on average at code 15), and the shorted
       inputs float.
     - Breaks the supply row at code 15 and can latch the stage.
     - Both DAC halves are switched off while pd_n is low, keeping the
       lines held. The shorted inputs are tied to vcm, which the bias pulls
       to vss while asleep, so the PMOS pair conducts at wake.
     - power bench also runs code 15 against 15 uA of light and prints
       iavg15_ua and asleep15_ua; 45.0 uA on average and 0.01 uA asleep at tt, against 41.5 uA at code 0.
   * - 4
     - code and rng act at once, so a code change between an LED phase and
       its dark phase corrupts the result.
     - Breaks the function in normal use.
     - The selected code (code or tcode) and rng are held from one ref to
       the next. Latches transparent while ref was high proved unsafe
       (finding 12 of section 3), so both are captured on the rising edge
       of ref. The sequencer changes tcode only while asleep.
     - ambient bench changes the code before each LED phase; split bench;
       capture row.
   * - 5
     - With equal LED and dark levels, swapped channels or a subtractor
       that takes the wrong dark phase pass every row.
     - Risk: a wiring fault passes.
     - split bench: red 0.30 uA over 4.3 uA and infrared 0.55 uA over
       5.8 uA of room light, with a different code in each pair, each
       channel held to its own result.
     - project row split at tt; 0.13 % at tt.

3 Review of the changed plan
============================

The changed plan (held lines referenced to their rails, a P-line servo,
edge-triggered capture) was read once more, and three findings followed.
The failing case of each was run on the design before the fix. The figures
before the fix come from the CI run of ``make test`` on commit 0de7c7d
(2026-12-21), whose DAC still had transparent latches, lines held against
vss and no servo. The figures after the fix are named with their run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - The P line's hold capacitor went to vss, so an empty line turned
       every P unit fully on while the empty N line held the N half off.
       The first LED phase after power-up did not settle within the bench
       window at tt (wakeup figure 60 us, the whole window, against 20 us).
     - Breaks the wakeup row in the power-up case.
     - The P line's capacitor goes to vdd and the N line's to vss, so an
       empty line means a half that is off. Precharge followers drive each
       line to its reference gate early in ref, before the reference itself
       takes over.
     - wakeup row at every corner, worst of a normal LED and dark phase,
       the first LED phase after power-up from empty lines, and the first
       LED phase after 10 ms asleep. Still open on the drawn core: the
       power-up case settles 8.3 % below the steady output (464.4 mV
       against 506.7 mV at tt, signoff sim at bf73998), so the figure is
       its 60 us window, while the other wakes settle in 14.2 to 14.8 us.
       The cause is the held unit cascode line tncu, which starts from a
       level that a sleep never leaves and dumps its wake kick into tnc
       while the N line samples tn. Listed in signoff/pending.
   * - 11
     - The reference devices set I_P - I_N, which reached 212 nA at
       3 sigma in the 8-sample mismatch run at tt, against 70 nA.
     - Breaks the input headroom budget, and the noise and ambient rows on
       a 3 sigma part.
     - A P-line servo works in its own interval of each LED phase (rdy high,
       trimmed low), while pda and pdk are shorted to vtie. It senses the
       current from vtie to vcm, which then equals I_P - I_N, and trims the
       P line to null it. The interval is counted in the wake-up budget.
     - imbalance row at every corner and imbalance_mc (3 sigma of
       8 samples at tt). On the drawn core at 678f1c0 (signoff sim), with
       tia_ota's CMFB rebuilt from unit devices, the imbalance reads
       37.1 nA at tt, -50.1 nA at ss_cold and 73.7 nA at ff_hot, and the
       mismatch samples 78.0 nA at 3 sigma. The servo still trims against
       tia_ota's residual output common-mode offset. Both rows are open in
       signoff/pending.
   * - 12
     - Code and range latches were transparent while ref was high. With
       code and range changed 50 ns after ref rose, 2 to 4 phases of five
       used the wrong pair (4 at ss_cold).
     - Silent wrong results for a pair.
     - code and rng are captured by edge-triggered flip-flops on the rising
       edge of ref, while the photodiode is still shorted. The README's
       ports section gives the 50 ns window that the capture bench uses.
     - capture row at every corner: changes one setup time before and one
       hold time after the edge. On the drawn core at 4d9d57c
       (signoff sim) the setup and hold cases use the right pair at every
       corner. Two errors remain at ss_cold and at ff_hot, both in the
       first pair after power-up, whose LED phase does not settle (finding
       10); the row is open in signoff/pending.
