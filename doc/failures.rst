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
  (1 pA at 1 V, against nA currents). In the last whole run five of the six slow mismatch samples
  of the trim still stopped with a timestep too small during run A; this failure is open.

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
  at tt). The drift bench found the core current rising 16 % more than Itun from 0 to 70 C. A
  cascode diode over the master, whose gate also drives the copy's cascode, left the master in the
  same place, because the wide cascode has almost no VGS when hot. A master gated by a follower of
  its drain, with a 15 pF dominant pole, reached 0.27 V of drain at the fast corner, but the
  operating-point search then failed at tt, and that version was taken out. This failure is open.

Operating point
  A B-source current for iptat stopped the pseudo-transient operating point with a timestep too
  small, reported at node ibias, even when its expression was a constant. iptat is now a linear
  source controlled by a node at T/300.15 K. The pseudo-transient from zero still stopped at some
  codes and corners, so the benches try gmin stepping first, and runs B and C of the trim start
  Newton from the node voltages at the end of run A.

Comparator trip in run A
  With a 10 us step limit, run A at the fast corner stopped with a timestep too small as the
  comparator tripped during the first integration. A 2 us limit gets through, at about a quarter
  more run time.

Target pair size
  The target pair was cut from 64 and 8 core devices to 8 and 1 at the same currents. The
  whole-circuit trim at the slow corner gave 918.09 Hz with the small pair and 918.12 Hz with the
  large one, so the pair is now sized from its offset budget.

ORA
---

Miller zero
  The two-stage Miller ORA oscillated near 110 kHz. The Miller zero lay in the right half-plane,
  because the second-stage gm of about 17 uS is small against 16.8 pF of Miller capacitance. A
  150 kOhm rhigh resistor in series with the Miller capacitors moves the zero into the left
  half-plane. The stability bench has not been run yet.

Simulation
----------

Case of the d_cosim path
  ngspice lowers the case of the .vvp path given to d_cosim, so the logic is not found under a
  project path with capitals. The trim bench links the .vvp from a lower-case temporary folder.
