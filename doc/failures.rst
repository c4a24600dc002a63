Design failures
===============

The failures below were met while the circuits and benches were brought up. Each note gives the
cause and the fix now in the design. Figures are from schematic simulation.

Kit devices
-----------

Drain-induced threshold shift
  The sg13_lv nMOS shows a threshold shift of about 40 mV per volt of drain voltage in weak
  inversion, even at L = 8 um. With unequal drain voltages the compressor, the dummy and the
  expanders differed in current by 44 %. The expander cascodes and the ORA common-gate input now
  share one gate line, vcg, which is built on fingers of the dummy, so every log-domain drain sits
  at the dummy drain level.

Threshold shift in the core
  The same shift made each core term depend on its own drain voltage, which differs between the
  reference, positive and negative terms. Every core device now has a cascode. The cascodes of a
  group are gated by its state node, so all drains of the group move together.

Current scaling by channel length
  A 4u/16u nMOS copy of a 4u/4u diode carried 7 nA instead of 50 nA, so channel length cannot set
  a current ratio at these sizes. Every ratio is now set by finger count at equal W and L. The
  small currents have their own gate lines, vbnl for the nMOS unit of 50 nA (4u/8u) and vbpd for
  the pMOS unit of about 0.5 nA (3u/10u).

Bias
----

Floating vbn line
  The bias block had a vbn port that nothing drove inside, because its input diode sat on the
  ibias net, and vbn floated at 54 mV. The vbn line is now taken from the ibias diode itself. In
  the present block the ibias diode is a cascoded stack whose lower node is vbn, and vbn is no
  longer a port.

vlg moving with the signal
  vlg moved 4.6 uV per nA of signal current. Through vdum the movement reached the core and mixed
  the two outputs, so the band-pass peak sat at 1169 Hz against a low-pass -90 degree point at
  985 Hz, and the low-pass response flattened near 10 kHz. vlg is now driven by a flipped follower
  cascoded on both sides, which moves it by 0.08 uV per nA, and the split fell to 2.7 %.

Target units on the DAC line
  The 270 current units of the target shared the vbpd gate line with the DAC. With the target
  switched off their gates leaked into that line, and the DAC current moved by 8 % between the
  trim and filtering. The target now has its own reference, which is parked at vdd while trim_en
  is low.

iptat diode at the fast corner
  The 8u/16u units of the iptat diode carried 63 nA each at the fast corner and sat at 73 mV
  (2.5 UT), while their copy had 86 mV, so the copy grew 3.9 % faster than iptat from 0 to 70 C and
  f0 drifted with it. The units are now 2u/25u, which keeps the diode at 5.7 UT; the copy then
  follows iptat within 0.1 % over the range.

vbpd diode at the fast corner
  The 3u/10u units of the vbpd diode sat at 4 UT at the fast corner, while the DAC units, held
  high by their cascodes, sat at 7.7 UT, and the DAC current grew 1 % more than iptat from 10 to
  70 C. The diode and every DAC unit are now 3u/25u.

Leakage of the wide current units
  The 3u/10u pMOS units of the DAC and of the target legs had their drains on the low lines (idac
  about 0.4 V, vlohi 0.41 V, vhih 0.60 V at the fast corner). At ff and 70 C each unit's drain
  carried about 10 pA besides its 0.6 nA, from the gate-edge junction and the gate-drain overlap,
  and the DAC output was 1.5 % high at code 0, with 1.1 % on the low target leg. Every DAC cell and
  both legs now have a cascode of 0.25u/0.5u a unit, whose gate comes from a local diode of
  0.15u/60u fed by two units, so the unit drains sit about 7.5 UT below vdd at every corner. The
  line leakage at the fast corner fell to 0.19 % or less. At the slow corner the high-leg cascode
  runs in triode, with its units still at 7 UT.

Cascode bias stack at the slow corner
  The cascode gate of the DAC and of the target legs came from a 0.15u/60u pMOS diode built as six
  10u parts. During the slow-corner start-up, while vbpd was still charging the 3u/25u units, a
  middle node of the stack jumped by 0.6 V between two steps, and the transient stopped with a
  timestep too small at node ibias in the startup, thd, dc_table and trim benches. The diode is one
  0.15u/60u device now, and the same decks settle.

vbp filter
  Each 4u/4u vbp unit tunnels 5 pA through its gate at tt and 25 pA at the fast corner, so a
  filter resistor on the 26-unit vbp line would have to stay below about 0.15 MOhm to hold the
  copies within 0.3 %, and a corner below 100 Hz would need 10 nF. The vbp diode's noise reaches
  the output through the bias block's own copies (xpr into vr and vlg, xpl into vbnl), not through
  the signal-path copies. A filter on vr, bypassed while precharge is high, stopped the slow-corner
  trim in the reset and was withdrawn (Dynamic range, attempt 2).

Core and replica
----------------

Starved source-driver loop
  The follower from d to the sink gate was too weak, so d could not fall far enough to turn the
  sink off. A vbnl unit was added as the follower load, and the sink became a 0.3u/30u device that
  needs about 0.3 V of gate drive. At the fast corner d still sat at 0.41 V, which left the
  reference device 3.3 UT of drain voltage while the other terms of its group were saturated, so
  they carried up to 26 % more than Itun. Two followers in series then lifted d to 1.03 V at the
  slow corner, which pushed the reference feed into triode. The follower is now one 0.15u/20u
  device in moderate inversion, and d sits at 0.53 V (fast), 0.66 V (tt) and 0.80 V (slow).

Constant term of node 1
  The -1 term of node 1 was an nMOS copy of the DAC master while the references are pMOS copies,
  and at the slow corner it carried 9 % more than Itun. Since V1 rests where the terms of node 2
  balance, that excess pulled V2 down and left the low-pass expander at 0.77 uA against 0.9 uA.
  The term is now a 1:1 nMOS mirror of a fourth pMOS copy. Its first diode, 3u/30u, sat at 52 mV
  (1.75 UT) at the fast corner and gave 24 % too much, so the mirror is now built of 1u/60u
  devices.

Replica switches at the slow corner
  At the slow corner the ramp reaches 0.8 V, where an nMOS switch driven from 1.1 V stops
  conducting, so irep stalled and the trim ran to code 63. The replica and precharge switches are
  now transmission gates.

Leakage out of Crep at the fast corner
  With the steering middle node parked near ground, the off switch leaked about 0.45 nA out of Crep
  at ff and 70 C. The dump node now sits about 0.3 V up. The gate of the replica follower (240 um2
  of thin oxide) still draws about 0.26 nA at 0.59 V at ff and 70 C, and the ramp at that corner
  rises as if irep were 2.65 nA while the core references carry 3.49 nA, so the fast corner trims
  32 % high. This failure is open.

Slow replica reset
  The replica could not be reset to the low target level within half a clock period, because the
  low side of the target was a 2.5 nA node against 10 pF. Target currents and devices were scaled
  by 8, so the low side carries 20 nA and the geometric-mean density is still the core's.

Latched operating point
  The DC operating point of the whole circuit in ngspice landed in a latched state with V2 near
  0.08 V and the low-pass expander at 0.07 nA. With V2 collapsed, the cascodes gated by V2 starved
  the positive terms of node 2, and the group sink pulled the common source to its rail. The sink
  of every core group is now capped at one vbnl unit, and rescue cascodes gated by vdum keep the
  positive terms alive. A plain operating point can still fail, so the benches take it after a
  10 ms pseudo-transient (optran) and reject the run unless both expander bias currents are
  within 10 % of their bias.

Trim fast at tt
  With Crep equal to C the whole-circuit trim at tt first came out 11 % fast, and 8 % fast after
  the fixes above, so Crep was cut to 9.41 pF as a stopgap. The DC operating-point table then
  showed the cause: the high side of the target pair was a plain diode, whose drain sat at its own
  VGS, 84 mV (3.3 UT) at tt and 23 mV (0.8 UT) at the fast corner. Short of saturation it carried
  less than its exponential law, so vhi rose and the target difference came out too large. The
  high side now has a follower like the low side, its drain sits at 254 mV at the fast corner,
  and Crep equals C again.

Transient steps at the slow corner
  A 1 us or 10 us precharge release edge stopped the transient at the slow corner with a timestep
  too small at node ibias, while 10 ns and 100 us edges ran. The benches now release precharge with
  a 20 ns edge through 1 kOhm, as a logic cell would, and the configuration sets rshunt to 1 TOhm
  (1 pA at 1 V, against nA currents). Five of the six slow mismatch samples of the trim then still
  stopped with a timestep too small during run A; with ibias and iptat driven as Norton sources
  and the cascode bias stack as one device (Cascode bias stack at the slow corner), no slow sample
  of the CI runs since has stopped with a timestep too small.

Gate current of the followers
  The 3u x 80u state and replica followers (eight 3u/10u segments at 50 nA, moderate inversion)
  tunnelled 0.16 nA from their gates into the channel at ff and 70 C, 7 % of Itun, and the whole
  dc_table leakage figure was 0.2 nA on v1, v2 and the ramp. The overlap to a drain at vdd was a
  small part of it. The followers are now 1u x 30u at the same W/L, so the shift is unchanged with
  a ninth of the channel charge, and their drains ride one pMOS VSG above the gate. The fast-corner
  leakage fell to about 50 pA on the state nodes and 34 pA on the ramp, still above the 20 pA row.
  A weak-inversion input stage ahead of a level-shifting diode drew under 2 pA, but added a
  threshold to the shift at the slow corner, where the state nodes and the low target leg rose to
  0.97 V and the ramp ran into the supply, so that version was taken out.

Switches on the ramp
  At the fast corner the on nMOS of each replica transmission gate tunnelled about 0.12 nA into the
  ramp, and with integrate high the dump node had no current and fell to 57 mV, so the two off
  nMOS switches towards it leaked 0.41 nA each. The ramp received 2.21 nA of a 2.97 nA copy, and
  the fast corner trimmed 34 % high. Every replica switch is now a pMOS, whose gate at vdd holds
  it off by 0.5 V or more and whose on state puts only the ramp level across the oxide.

Source-driver follower
  The 0.15u/20u follower from d to the sink gates tunnelled 37 pA out of d at the fast corner,
  where d carries Itun into the reference device. A weak-inversion follower with a diode under it
  added a threshold, and at the slow corner d ran into the supply and the low-pass expander latched
  at 0.15 uA. The follower is now 0.15u/4u at 250 nA, the same shift with a sixth of the channel.

Lifted dummy
  A cascode cannot lift a diode's drain above its own gate, so a cascoded dummy kept its drain at
  its VGS. The dummy's drain is now held on the common level by a cascode gated by vcg, and its gate
  is one follower below the cascode's drain, with a matched second follower for the core gates.
  vcg sits 0.1 V higher through a 0.5 MOhm rhigh, which gives every log-domain drain 5 UT at the
  fast corner.

Tuning master at the fast corner
  The diode-connected nMOS master of the tuning copies sat at 46 mV (1.6 UT) at ff and 70 C, while
  its copy had 0.5 V of drain, and the copy carried 1/10.7 of the DAC current against 1/16 (1/13.8
  at tt). The fast corner trimmed to code 0 and ran at 1338 Hz. A cascode diode over the master left
  it in the same place, because the wide cascode has almost no VGS when hot, and a master gated by a
  follower of its drain did not find its operating point at tt. A self-biased cascode cannot help
  either, because its own VGS would have to be negative. The master and its copy are now thick-oxide
  nMOS (sg13_hv_nmos), whose VGS of 0.38 to 0.58 V keeps the diode saturated at every corner, and the
  ratio is 1/16.0 at tt, slow and fast. The fast corner now trims to code 12 with the extracted core.

pMOS tuning master at the fast corner
  With the nMOS master fixed, the pMOS copies carried 8.6 % more than their master at the fast
  corner, because a ten-unit copy of 3u/10u has a VSG of only 76 mV there and the master diode sat
  at 2.6 UT. Each copy is now three branches of 3u x 30u, a VSG about 90 mV higher, and copies and
  master agree within 0.8 % at the fast corner.

Constant term at the fast corner
  The diode of the constant term (1u/60u) sat at 3.3 UT at the fast corner, and its copy at 6 UT,
  so the constant term was 5.6 % above Itun. Its two cascodes are now thick-oxide, which puts the
  copy's drain at the diode's own drain voltage, and the lift device above them was removed because
  the thick cascode left the pMOS copy no room at 1.1 V. The term now equals Itun within 0.2 %.

Follower tunnelling at the fast corner
  The 1u x 30u followers drew 35 pA each from v1, v2 and the ramp at ff and 70 C, most of it through
  the channel of the lowest segment, whose VGS is largest. The offsets of the state followers only
  relabel V1 and V2, so they are now 0.3u x 9u with the same W/L. The ramp and low target followers
  must match each other, so they keep area (1u x 18u) at a W/L of 1/18, whose lower VGS tunnels less.
  A two-stage follower would have tunnelled less still, but it doubled the spread of the shift over
  the corners and left the pMOS mirror no room at the slow corner.

Positive terms at the fast corner
  At the fast corner the cascodes of the reference and of the negative terms sit in triode, because
  their gate and drain are both near V1, while those of the positive terms are saturated under the
  mirror diode. The positive pairs then had 20 to 27 mV more drain voltage, and with the kit's drain
  dependence the positive terms were 2 % strong. The low-pass expander bias ended 12.7 % high and the
  trim bench stopped. The positive cascodes are now 6u/6u (W/L 1), and the rescue devices 3u/3u,
  whose gate-drain overlap had tunnelled 12 pA each from the mirror node into vdum. The bias is now
  8.6 % high at the fast corner.

Operating point
  A B-source current for iptat stopped the pseudo-transient operating point with a timestep too
  small, reported at node ibias, even when its expression was a constant. iptat is now a linear
  source controlled by a node at T/300.15 K. The pseudo-transient from zero still stopped at some
  codes and corners, so the benches try gmin stepping first, and runs B and C of the trim start
  Newton from the node voltages at the end of run A.

Comparator trip in run A
  With a 10 us step limit, run A at the fast corner stopped with a timestep too small as the
  comparator tripped during the first integration. A 2 us limit got through, at about a quarter
  more run time. With the input buffers of clk and rst_n gone (CI run time, below), run A runs
  with a 3 us limit; with the buffers in, 4 and 5 us had stopped the slow trim.

Target pair size
  The target pair was cut from 64 and 8 core devices to 8 and 1 at the same currents. The
  whole-circuit trim at the slow corner gave 918.09 Hz with the small pair and 918.12 Hz with the
  large one, so the pair is now sized from its offset budget.

ORA
---

Miller zero
  The two-stage Miller ORA oscillated near 110 kHz. The Miller zero lay in the right half-plane,
  because the second-stage gm of about 17 uS is small against 16.8 pF of Miller capacitance. A
  150 kOhm rhigh resistor moved the zero into the left half-plane at tt, but rhigh moves by a
  factor of two between the corners while gm does not, and the slow corner kept 4 degrees. The
  resistor is now a weak-inversion channel at zero drain voltage, whose conductance follows the gm
  of the gain stage, and the compressor loop keeps 74.8 degrees or more at the fast corner.

Simulation
----------

Case of the d_cosim path
  ngspice lowers the case of the .vvp path given to d_cosim, so the logic is not found under a
  project path with capitals. The trim bench links the .vvp from a lower-case temporary folder.

Latched operating point at the fixed code
  Run C of the trim bench started Newton from the end of run A, which is at another code. Newton
  failed, and ngspice fell back silently to a pseudo-transient from zero that landed on the
  latched solution. The operating point that op printed was not always the one that .ac solved
  again. Run C now settles first with a transient at the fixed code from run A's end, takes the
  operating point with nodesets on that state, and checks both expander biases after the analysis
  against the transient's end, within 1 %.

CI run time
  The whole CI run took 36.0 minutes on commit ea68876 and 33.3 on 9d8e94e, against the 30 asked.
  Run A of the trim, which CI runs 42 times (21 trims, two in each of the 9 drift runs, and 3 in
  the drawn-core configuration), took most of it. Its time points at tt were counted from the deck
  of the CI run of commit 9d8e94e, which simulates the extracted core: 11,560, and even after the
  freeze, when no output of the logic changes, each clock edge cost about 55 of them, because
  ngspice resolves the kit buffer in front of the bridge, which switches in a few picoseconds. The
  architecture puts kit buffers on the outputs of the logic and on cmp, which cross from the
  analog macro; clk and rst_n come from the SoC's logic, and now reach the bridge straight from
  the bench's sources through their 1 kOhm resistors. With that, a 3 us step limit (2 us before)
  and the run ending 1.4 ms after the freeze (13 ms before in the trim bench, 12 ms in the drift
  bench), run A at tt on the extracted core took 7,658 time points and 211 s, against 327 s for
  the old deck run beside it, with the same code and the expander biases within 0.04 %. At 1.0 ms
  after the freeze the 0 C filter run of the drift bench fell back to a latch at tt, so the run
  keeps 1.4 ms.

  The CI run of commit 17e1eb1 with that run A still took 31.2 minutes, for four reasons. Trim tt
  sample 4 stopped with a timestep too small at 3.57 ms as the comparator tripped, where 2 us and
  2.5 us ran to the end. The pseudo-transient operating point of the open_loop deck failed at ff
  and 0 C after 474 s. At tt the point with Crep of the stability bench spent four minutes in the
  homotopies from the free point's solution. The drift runs took 440 s each with two trims and
  came last in signoff's order, so the ninth started only when the first ended. Run A is now run
  once more at 2 us when it stops with a timestep too small at 3 us. The open_loop bench starts
  from the end of a start-up at the fixed code, as the noise bench does, and gives 1206.2 Hz on
  the extracted core at ff and 0 C. The point with Crep tries its own start first. The drift bench
  trims at its run's temperature and keeps the code at the other end, and row f0_drift runs it at
  0 and 70 C, so the row holds the worse of the two directions with one trim a run. The recovery
  transient has a 20 us step limit (10 us before), which moved recover_ms by about 0.01 ms or less
  at every corner. The CI run of commit 7f6b1f6 took 25.6 minutes (README, Results). The CI run of commit
  e943174, which adds the model, logic and flow benches and two planted faults, took 19.0 minutes,
  on a machine where one trim at tt took about 1.5 minutes on one thread instead of 3.5.

Operating point at 0 C
  Newton reached the settled state but some node kept moving by a few uV between iterations, so
  it never met the 1 uV node tolerance and fell back to a latch. The operating-point decks use
  vntol = 10 uV, with the result held to the transient by the 1 % check.

Noise, drift and table operating points
  The pseudo-transient operating point from zero stopped with a timestep too small in the noise
  and drift benches, and dc_table did not converge at tt and slow once the DAC and target gained
  their cascodes. All of them now start from the end of a start-up or trim transient, as above.

Stability bench on the extracted core
  The cut accepted only x instances on a cut node, and the extraction adds wiring capacitors on e1
  and e2, so every operating point failed. Capacitor lines of a name, two nodes and a value now
  stay on the drive side of the cut. Any other element on a cut node still stops the bench.

Dummy loop gain at -180 degrees
  Cut at vdg, the dummy's loop gain was -41 at DC at the low input level. A second loop, from vdumh
  through the core follower, the core and the expanders into vlg at the source of xmd, is positive
  feedback and stayed closed. The cut is now at vdumh, ahead of both followers, where the loop gain
  is +285 at DC with 81 degrees of margin at tt.

Low-pass check of the stability bench
  At the low input level the low-pass expander was held within a factor of two of 5 % of the bias,
  but the compressor itself carried 0.086 uA at the fast corner instead of 0.055 uA, and the core's
  positive terms add their own DC error, so the check stopped the bench. It is now held within a
  factor of two of the compressor's own current, which is what the low-pass output carries at DC.

Stability operating points at tt
  With the cascoded DAC and target, the stability bench found no operating point at tt at either
  input level, from zero or from the other level's solution. Each point with the target off now
  starts from the end of a start-up transient at its own input DC.


Planted precharge fault not caught at the fast corner
  The fault that parks the middle of node 1's precharge T-switch on ground was aimed at the leakage
  row. At the fast corner its leakage moves the low-pass expander to 0.09 uA, so dc_table stops at
  its own expander check and gives no figure, and signoff counts a run that gives no figure as no
  catch. The fault is now aimed at thd, which runs without that check. In the clean-clone CI run of
  commit ea68876 the patched copy gave 33.6 % at the fast corner against 0.41 % clean, and 0.54 %
  and 0.66 % at tt and slow, where the clean circuit gives 0.53 % and 0.66 %.

Low-pass point under the band-pass peak
  With the extracted core the low-pass -90 degree point sat 4 % under the band-pass peak at every
  corner. The low-pass figure is a phase, and the V1 term of node 2 arrives late through the state
  follower and the g2 mirror, while the band-pass peak is a magnitude that the delay hardly moves.
  A 1.2 pF capacitor from v1f into v2 now leads that term, and the C2 plates lost its area. The
  split is 0.1 to 0.4 % after trim at the three corners on the extracted core (CI run of ea68876).

Dummy cascode in triode at the fast corner
  The dummy's follower had a VGS of 0.14 V at the fast corner, so vdumh sat 34 mV above the dummy's
  drain, the cascode xkd was in triode, and the dummy's drain was 20 mV below the expanders'. The
  band-pass bias then read 3.6 % high there. The followers are now 2.5u/80u, which puts vdumh at
  0.62 V, and the band-pass bias at fast is 1 % high (dc_table on the schematic, both figures).

Larger mirrors widened the split
  Four times the gate area on the core's pMOS mirrors cut the spread of the low-pass bias by a
  quarter, but moved the band-pass peak up by 3.4 % and the low-pass point by 1 %, because the
  larger gate capacitance on g2 adds to the delay of the V1 term (f0 under mismatch, attempt 1).

Third attempt on the dynamic range
----------------------------------

The notes below were met in the third attempt on the dynamic range (Dynamic range, attempt 3), which
was withdrawn. Each fix is in that attempt's commit, not in the present circuits.

Filtered follower loads
  The noise of the vbnl line moved v1f and v2f together through the loads of the state followers,
  a fifth of the output noise. A filter on the loads' gate line, an off 0.5u/2u nMOS as the resistor
  (on while precharge is high) and 2 pF, has an off resistance of 0.3 GOhm at the fast corner, 0.1
  TOhm at tt and 30 TOhm at the slow corner, against the 1 TOhm that the configuration's rshunt puts
  on every node. At the slow corner the filtered line fell towards ground, the followers lost their
  current and the pairs kept 152 mV of drain voltage, against 305 mV before (dc_table on the
  schematic); at tt the line sat 10 % low. A resistor low enough to hold the line at every corner
  puts the filter's corner inside the band, where its own noise exceeds the line's. The filter was
  taken out, and the loads copied vbn, the ibias diode, at 0.2 uA, which leaves out the vbp diode,
  its feed and the vbnl mirror.

Mirror loop at the low input level
  The thick-oxide mirrors were held by a follower from their input node g to their gate h, which
  closes a loop of two poles. At the low input level the node-2 mirror carries about 20 times Itun,
  and its loop had -4 degrees at tt on the schematic. The second pole is the source of the pair's
  cascode, and both poles move with the term current, so four vbnl units in the follower instead of
  two left it at -7 degrees. 0.15 pF on g1 and g2 set the ratio of the two poles, and the mirror
  loops kept 70 degrees or more at every corner on the extracted core.

Mirror node leakage at the fast corner
  With a 1u/4u level follower the mirror input g1 sat at 1.16 V at the fast corner, where the drains
  of the rescue devices and of the positive cascodes on g1 tunnelled 25 pA in all, over the 20 pA
  row. A 4u/1u follower had 0.1 V less VGS, put g1 at 1.05 V and left 10 pA on g1 of the extracted
  core, and the positive cascodes still kept 0.17 V at the slow corner.

f0 after trim under 1 kHz
  With the thick-oxide mirrors, the constant term and the larger followers on the state nodes, the
  core ran 1.1 % slower at the same code than before, and the tt trim gave 986.4 Hz at the band-pass
  peak. 0.9 % more Crep left tt at code 25 and moved the slow and fast trims to the next code, 1006.9
  and 1017.9 Hz, with the fast drift run at 1035.3 Hz, because Crep alone decides the code. The state
  plates were made 1.1 % smaller instead, which kept the codes at 25, 39 and 13 and gave 997.3 and
  1007.7 Hz at tt on the extracted core.

Mirror loops read through the filter
  Cut at h1 or h2, the loop gain of a thick-oxide mirror also held the filter's own loops, which run
  from the mirror's output through the state node and the core back to its input. At the low input
  level the node-2 mirror loop read -58 at DC and began at 180 degrees, so no margin could be taken.
  While a mirror loop was measured, both state nodes were held at AC ground by 1 F, so that its own
  loop alone was read.

Second operating point at 0 C
  With the thick-oxide mirrors in the core, Newton missed from the settled state at tt and 0 C in
  the drift and open_loop benches, also when started from the solution itself. A bisection with
  0.1 TOhm shunts found the node that would not settle to 10 uV: cmp, which the disabled comparator
  holds at ground. gmin and source stepping then found a latched state once (both expanders at
  34 pA) and once another solution whose biases were within 1 % of the settled ones while f0 read
  1016.2 Hz against 990.0 Hz (open_loop, tt, 0 C). The static decks then skipped gmin and source
  stepping, so a miss went to the pseudo-transient from the nodesets, which gave the settled state
  in both benches. The present benches still take gmin and source stepping first, and their 1 %
  comparison with the transient would not tell that second solution from the settled one.
