Design review
=============

The findings R1 to R13 on the plan (gatlog architecture) are set out in Design review of the gatlog
plan, which changed the plan to fix them. The table below keeps each finding with the fix as built in
the circuits and the test or run that covers it. Simulation figures are from the schematic. A run
marked pending has not been made.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 5 30 12 35 18

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - A negative core term that drains straight into its state node has a VDS equal to the
       reference VGS, 50 to 70 mV at tt and below 5 UT at the fast corner. f0 drops and node 1
       can latch.
     - Breaks f0
     - Every exponential core device has a cascode. Each state node drives the pair gates through
       a matched down-shifting nMOS follower (1u x 30u at 50 nA), so a negative term drains into
       its node across the follower shift plus the reference VGS, about 0.3 V at tt. Compressor,
       dummy and expanders have their sources on vlg, and the ORA common-gate input is biased
       from vlg.
     - dc_table bench, with the project's own row exponential_saturation (5 UT or more for every
       exponential device): on the extracted core the least drain voltage is 9.2 UT at tt and
       5.19 UT at fast (core n1, 153 mV), and 5.10 UT at ff, 70 C and 1.1 V (Crossings of the
       ranges).
   * - R2
     - The mirror of a positive term puts its node capacitance Cm in the signal path, where it
       acts as -Cm. Large mirrors move the band-pass peak to 1348 Hz or oscillate.
     - Breaks f0
     - Positive terms go through cascoded pMOS mirrors of 3u/8u, which keep the mirror node
       small. Cm is not copied into the replica balance; Crep is 1.4 % larger than C1, which
       balances the state nodes' extra parasitics and the lead capacitor of finding 2 below. An 8 % error at tt that
       first looked like a core effect came from the target pair (R3 and Design failures, section
       Trim fast at tt).
     - Trim bench in the whole sign-off run: at tt a band-pass peak of 1010.8 Hz, a low-pass
       -90 degree point of 982.4 Hz and q_bp 0.986; at slow 972.7 Hz and 947.5 Hz; at fast
       1339.4 Hz and 1288.0 Hz. Slow and fast are listed as unmet.
   * - R3
     - A target pair at IC 0.1 adds a moderate-inversion term (+2.3 to +2.9 % on f0), and equal
       source levels do not give an equal slope factor (+0.4 to +0.9 %).
     - Costs margin
     - The target pair is made of 1 and 8 core devices at a current ratio of 8, sized from its
       offset budget (finding 8 below), so its geometric-mean density is about 8 times the
       core's. Its sources sit on their own diode-held node near the core source level. Both sides
       drive their gates through followers, the low side through one matched to the replica
       follower in the core, so neither device sits at its own VGS (as a plain diode the high side
       had 0.8 UT of drain voltage at the fast corner). It has its own reference current, which
       trim_en switches off.
     - Model bench trim-path run, vhi − vlo as the comparator sees it: 125.19 mV at tt, 114.25 mV
       at slow and 142.51 mV at fast on the extracted core, with the model's trimmed f0 within
       0.92 % of the transistors at every corner (Real-number model, Results).
   * - R4
     - The comparator gate loads Crep alone (+0.5 to +1.9 % on f0), and an off reset switch leaks
       24 to 128 pA into the ramp at the fast corner (+1.3 to +7 %).
     - Breaks f0 at the fast corner
     - The comparator hangs on the replica follower output, so the replica node and each state
       node carry the same follower gate. Replica and precharge switches are T-switches whose
       middle node is parked on the reset level or on the dump when off, and every replica switch
       is a pMOS, held off by its gate at vdd (Design failures, Switches on the ramp). The ramp
       leaks a few pA at the fast corner.
     - dc_table row leakage (the ramp at 4 to 10 pA); trim bench at fast, which is still unmet for
       another reason (finding 3 below).
   * - R5
     - The kit draws a 4 nm width error for every instance. A 0.3 um wide copy has 1.35 % current
       error and moves f0 by 1.67 %.
     - Breaks f0_mismatch
     - Matched devices are at least 3 um wide (tuning copies 10 parallel units of 3u/10u), and
       long channels are series segments. The followers are the exception at 1u x 30u, because
       their channel charge sets their gate current (Design failures, Gate current of the
       followers); by area each has 0.7 mV sigma, and the replica and low target followers differ
       by 1 mV sigma, not counting the width term, about 0.7 % of f0. Ratios are set by finger count at equal W and
       L, because in this kit a 4u/16u copy of a 4u/4u diode carried 7 times less current than
       its W/L ratio gives.
     - f0_mismatch, run and listed as unmet (fast samples; two slow samples low).
   * - R6
     - The f0 budget was worked at 27 C. At 0 C the target is 119 mV and three sigma plus the
       systematic terms reached 5.2 %.
     - Costs margin
     - The budget is worked at 0 C (gatlog architecture, section Budgets). The core pair devices
       are built at 200 um2 each, below the 300 um2 of that budget, and the comparator input
       devices at 120 um2.
     - f0 at the slow corner (947.5 Hz, 0.25 % under the limit) and f0_mismatch, both listed as
       unmet.
   * - R7
     - Centring the quantisation with a slightly larger Crep works only near the nominal code,
       because the LSB is 0.97 to 2.5 % of Itun across the range.
     - Costs margin
     - A half-unit DAC cell (two unit devices in series) is switched on after the freeze, which
       centres the error at every code. Crep is 1.4 % larger than C1 for the reason of R2, not
       to centre the quantisation.
     - Trim bench at tt (code 24, half high), slow (code 35) and fast (code 13).
   * - R8
     - The trim range ignored the 1 pF node load. At wcs, 70 C and ibias 0.9 the code pinned at
       63 and f0 fell to 938 Hz.
     - Breaks f0 at a crossing
     - The DAC unit is set by the finger count of the DAC reference diode so that tt trims near
       code 23. Benches that run at a fixed code take it from one include file
       (benches/fixed_code.inc), which holds 25, the code that the trim bench finds at tt.
     - Crossing runs (Crossings of the ranges): codes 14 to 38 at the six crossings, f0 971.0 to
       1010.4 Hz on the extracted core.
   * - R9
     - From a cold start V2 can settle near 17 mV, because the positive mirror cannot overpower
       the sink with S2 on its lower rail. The operating point of a filter run may land there.
     - Breaks start-up and f0
     - C1 and C2 are precharged through T-switches to vpre, made by a twin of the state follower
       on a 1/20 dummy. Every core group's sink is capped at one vbnl unit, and rescue cascodes
       gated by vdum keep the positive terms alive, so a collapsed state recovers. Before these
       changes the operating point landed with V2 near 0.08 V and the low-pass expander at
       0.07 nA.
     - Trim bench at tt, whose runs A, B and C fail unless both expander currents are within
       10 % of their bias (met). Startup bench from 0 V at every corner (met, 2.1 to 2.9 ms).
   * - R10
     - A 1 MOhm and 1 uF input network settles in about 4 s, and a 500 nA peak clips for 95 ms.
     - Breaks start-up and THD
     - Every bench drives ``in`` as a Norton source, a current source with 1 GOhm and 2 pF in
       shunt.
     - Trim, thd and startup benches (Norton input at every corner).
   * - R11
     - The DR of a class-A gate-driven biquad at Q = 1 with 10 pF is 54.2 dB with only the
       exponential devices noisy, and about 51 dB with real mirrors and copies.
     - Binding row not expected to be met
     - None in the circuit. The limit is kept, and attempts to reach it go to the topology. The
       analysis and the first recorded attempt are kept in Dynamic range.
     - Noise bench: 46.9 dB at tt on the extracted core (unmet). Three attempts are recorded, the
       best at 51.0 dB (Dynamic range, attempt 3, withdrawn), and the limit sits at the floor of
       the form.
   * - R12
     - A DAC unit of 0.5 nA is not 16 core LSBs. Code 27 ran 2.2 % below nominal and code 63
       reached only 1.50 times nominal.
     - Costs range
     - The unit is set by finger count on the DAC reference rather than by a current value.
       The trim at tt settles at code 24, slow at 35 and fast at 13.
     - Trim bench at tt, slow and fast. open_loop at both ends of the temperature range.
   * - R13
     - CPU time was undercounted. CI holds about 25 whole-circuit trims of 13 to 17 ms each.
     - Costs CI time
     - Reset is released at 1 ms and run A stops 1.4 ms after the freeze, at 12 ms, with a 3 us
       step limit. clk and rst_n reach the logic's bridge without kit buffers, which cost about
       55 time points a clock edge. A drift run holds one trim, and the row runs it at both ends
       of the temperature range (Design failures, CI run time).
     - Run A at tt with the extracted core took 211 s on one thread beside 327 s for the deck
       before the change. The whole CI run in a fresh clone of commit 7f6b1f6 took 25.6 minutes
       on 8 cores, and that of commit e943174, with the model, logic and flow benches, 19.0
       minutes on a faster machine.

Second review
-------------

Three further cases on the plan, numbered 1 to 3, were taken with this first cut.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 5 35 38 22

   * - Case
     - Failing case
     - Found or done
     - Covered by
   * - 1
     - A full-scale input (1 uA peak at 700 Hz, Q = 1, low-pass gain 1.155) drives I2 below zero
       and V2 collapses. Precharge acts only in reset, so the filter could stay silent until the
       next reset.
     - The sink cap and the rescue cascodes let a collapsed state recover in the circuit. A plain
       DC operating-point search in ngspice can still fail, so the benches take the operating
       point after a 10 ms pseudo-transient and check both expander bias currents.
     - Recovery bench (1.1 uA peak tones at 0.71 f0 and at f0, precharge low), row recovery at
       every corner; see finding S5 below.
   * - 2
     - With the code frozen, f0 = Itun/(2 pi n UT C) falls as 1/T. A trim at 27 C followed by
       operation at 70 C lowers f0 by 12.5 %. The DAC is fed from ibias, which the benches hold
       constant over temperature.
     - The DAC reference line is now mirrored from the iptat input, so Itun follows T. The drift
       of the tuning chain itself is still open (finding S2 below).
     - Drift bench, rows f0_drift and f0_drift_mismatch.
   * - 3
     - Run A found a code without checking the core, and run B could reach a fresh, good
       operating point, so a core latched during the trim would go unnoticed.
     - Run A fails unless both expander bias currents are right at its end, after the logic has
       released the core from precharge. Runs B and C check the same currents. The startup
       bench holds precharge through the supply ramp and times settling from its release.
     - Trim bench at every corner and startup bench (2.6 ms at tt, 1.6 ms after the release).
   * - 4
     - The vlg regulator is a feedback loop with a 0.6 pF dominant pole and a load that moves
       from about 2 to 7 uA, and no bench showed its stability.
     - The stability bench now cuts the regulator loop and measures it at input DC of 0.05 and 2
       times the class-A bias, which moves its sink current from 2.4 to 7.3 uA: 76.8 degrees or
       more at every corner on the extracted core.
     - Stability bench, row stability.

Third review
------------

The findings below were made on the first whole circuit, by reading its netlists and waveforms and
by running the trim bench outside the sign-off runs, and S1 to S5 by the second round of Design
review of the gatlog plan. Figures are from the schematic unless the extracted core is named. The
sign-off figures of the last whole run are in the README.

.. list-table:: Findings on the first circuit
   :header-rows: 1
   :widths: 5 30 12 35 18

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The core's own mismatch, which the replica does not see, moved the tt trim from 965 to
       1055 Hz over 8 samples and f0 before trim by 8 % sigma.
     - Breaks f0_mismatch
     - The share of each device group was measured on 50 samples each (Mismatch share of f0):
       at tt the core pairs give 0.85 % sigma, the positive-term mirrors 1.15 % and the tuning
       copies 1.47 %, against about 0.25 % a group; followers, constant term and source drivers
       stay under 0.1 %. The trim bench with mismatch on only the replica path (replica, target,
       comparator, level followers, Crep) gave 1.56 % sigma after trim, and with mismatch on the
       rest 1.12 %, so the replica path is as large as the core. Three attempts are recorded (f0
       under mismatch, attempts 1 to 3). Attempt 2, kept, removed the split of finding 2, after
       which 17 of 18 samples lie at 969.4 to 1034.2 Hz on the extracted core, and slow sample 3
       stops at the 10 % bias check. Row f0_mismatch stays open.
     - Row f0_mismatch at every corner; the share table.
   * - 2
     - The band-pass peak and the low-pass -90 degree point differ by 2.9 % at tt.
     - Costs margin
     - Fixed. The band-pass figure is the peak of the magnitude, which a delay inside the loop
       hardly moves, while the low-pass figure is a phase, which a delay on the V1 term of node 2
       moves by about half of it in relative frequency. That term reaches node 2 through the
       state follower and the g2 mirror, and at 1 kHz it arrived 1.5 degrees late in a schematic
       .ac run. Enlarging the mirrors four times widened the split from 3.2 % to 5.6 % (f0 under
       mismatch, attempt 1). A 1.2 pF capacitor from v1f into v2 (xcff) now leads that term, and
       the C2 plates are narrower by its area, so node 2 keeps 10 pF. Both the delay and the lead
       scale with f0, so one value holds at every corner. With the extracted core the split is
       0.1 % at tt (997.8 and 998.6 Hz), 0.3 % at slow and 0.4 % at fast after trim.
     - Trim bench, f0_bp_hz and f0_lp_hz, at every corner.
   * - 3
     - At ff, 70 C and 1.1 V the trim gave 1417 Hz and THD was 1.44 %; at tt, 0 C with bcs
       passives and ibias x1.1 the code fell to 10.
     - Breaks f0 and thd at a corner
     - THD is met at fast (0.36 %) after the ORA compensation. The tuning master and its copies
       are now thick-oxide nMOS, whose diode keeps its drain voltage at the fast corner, and the
       pMOS copies are denser (Design failures, Tuning master at the fast corner). The fast corner
       trims to code 15 and 1026.9 Hz, and ff, 70 C at 1.1 V to code 15 and 970.7 Hz (Crossings of
       the ranges).
     - Trim and thd benches at every corner; the crossing runs.
   * - 4
     - Mismatch moves an expander's bias by up to 25 %, which stops the trim bench at its 10 %
       check and leaves DC at a DC-free output.
     - Breaks f0_mismatch
     - The share table gives the spread of both expander biases for each group: the mirrors move
       the low-pass bias by up to 11.5 % on their own and all groups together by up to 15.7 %. At
       the fast corner the low-pass bias is 7.6 % high without mismatch: the vbp diode carries
       2.3 % over its share there, and the low-pass state sits about 3 % high, the size that the
       16 to 25 pA of leakage into the state and mirror nodes gives against 3 nA terms. Lifting
       the dummy's cascode out of triode took the band-pass bias at fast from 3.6 % to 1 % high
       (Design failures, Dummy cascode in triode at the fast corner). Doubling the mirrors
       (attempt 3) left five of six fast samples over 10 %, and was withdrawn.
     - Rows f0_mismatch and f0_drift_mismatch, which run the 10 % check on every sample.
   * - 5
     - The trim bench stopped with a timestep too small at node ibias in five of six slow samples,
       because an ideal current drove the ibias diode.
     - Breaks every row at slow
     - ibias and iptat are Norton sources (benches/supply.inc). A B-source current for iptat
       stopped the operating point, so iptat is a linear source controlled by a node at
       T/300.15 K. Every operating point now starts from the end of a start-up or trim transient,
       with nodesets and a check that it is the same solution (Design failures, Latched operating
       point at the fixed code). A six-part stack of 0.15u/10u in the DAC's and target's cascode
       bias stopped the slow-corner start-up with a timestep too small at node ibias; it is one
       0.15u/60u device now.
     - Every bench at every corner; rows f0_mismatch at slow.
   * - 6
     - The vlg regulator loop had no stability run.
     - Unknown margin
     - Same as case 4 above: the regulator keeps 76.8 degrees or more over a sink of 2.36 to
       7.25 uA.
     - Stability bench.
   * - 7
     - dc_table did not reject a latched operating point, and the checks inside the deck benches
       had no test with a known answer.
     - Check could pass wrongly
     - dc_table is a command bench whose drain-voltage and leakage arithmetic is in
       scripts/optable.py with unit tests, and which fails unless both expander biases are within
       10 %. It now takes its operating point from the end of a start-up transient with the target
       powered, and fails unless the biases match that transient within 1 %. The settling check of
       the startup deck still has no unit test.
     - tests/test_optable.py, tests/test_dc_table_bench.py; dc_table at every corner.
   * - 8
     - The target pair had 14,400 um2 of gate against an offset budget that needs a few hundred.
     - Costs area
     - The pair is now 1 and 8 core devices (1,800 um2, 0.29 mV sigma). A trim at the slow corner
       gave 918.09 Hz with the small pair and 918.12 Hz with the large one, so the core's
       geometry is not needed.
     - Trim bench at slow, two runs.
   * - 9
     - gatlog_comparator.spice had no title line, used ``$`` comments and labelled twenty stack
       devices one by one.
     - Style
     - Brought to the style of the other blocks without a change to its devices.
     - Reading the file.
   * - S1
     - Leakage equal on the replica and the state nodes does not cancel; the 240 um2 followers drew
       114 pA at ff, 70 C.
     - Breaks f0 at fast
     - Bootstrapped follower drains, pMOS-only replica switches, a short source-driver follower;
       then state followers of 0.3u x 9u and ramp and target followers of 1u x 18u at a lower VGS,
       and cascodes on every DAC cell and target leg. On the extracted core the largest leakage
       into an Itun node is 17.7 pA at the fast corner (v1), and the largest line leakage 0.19 %.
     - dc_table rows leakage and line_leakage at every corner.
   * - S2
     - After a 27 C trim the ratio errors that the trim removed come back scaled by T0/T.
     - Breaks f0 over temperature
     - iptat feeds the DAC reference. The tuning master, the iptat diode and the vbpd diode now
       keep their drain voltages at the fast corner, which took the rise of Itun against iptat
       from 6.3 % to about 1 % between 10 and 70 C at ff. The drift bench gave 1044.7 Hz at the
       fast corner in a development run (trim at 0 C kept at 70 C).
     - Drift bench, rows f0_drift and f0_drift_mismatch.
   * - S3
     - A diode lifted by a follower is a two-pole loop, and none was in the stability list.
     - Breaks stability
     - The dummy now has its own follower for its gate and a matched one for the core gates, with
       2 pF across its follower; the low target leg has 2 pF on its drain. The bench cuts the
       dummy, both target legs (with and without Crep) and the regulator. Cut at vdg the dummy
       showed -180 degrees at DC, because a second, positive loop through the core into vlg stayed
       closed; cut at vdumh it keeps 80.8 degrees or more, and the target legs 63.6 degrees or
       more at every corner.
     - Stability bench.
   * - S4
     - Group budgets near 1 % add to 2 % for the core loop, and 8 samples know a sigma to 27 %.
     - Breaks f0_mismatch
     - Share table on 50 samples per group (Mismatch share of f0); six of the nine groups and all
       groups together were run, the reference, input side and cascodes were not.
     - The share table.
   * - S5
     - A 700 Hz tone never collapses node 1, and the code at other corners moves f0.
     - Recovery could pass with a latch
     - The recovery bench measures its own f0 by .ac and applies 1.1 uA peak tones at 0.71 f0 and
       at f0, 20 ms each, checking both expander biases after each.
     - Recovery bench, row recovery: 0.62 to 0.99 ms on the extracted core in a development run
       at the three corners.
