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
  cascoded on both sides, which moves it by 0.08 uV per nA, and the split fell to 2.7 %. The
  trim bench at tt now gives 1010 Hz and 982 Hz.

Target units on the DAC line
  The 270 current units of the target shared the vbpd gate line with the DAC. With the target
  switched off their gates leaked into that line, and the DAC current moved by 8 % between the
  trim and filtering. The target now has its own reference, which is parked at vdd while trim_en
  is low.

Core and replica
----------------

Starved source-driver loop
  The follower from d to the sink gate was too weak, so d could not fall far enough to turn the
  sink off. A vbnl unit was added as the follower load. The sink was later made a 0.3u/30u device
  (three 0.3u/10u segments) that needs about 0.3 V of gate drive, which lifts d close to the
  drain level of the other terms of its group.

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

Trim 11 % fast
  With Crep equal to C the whole-circuit trim at tt came out 11 % fast (band-pass peak 1169 Hz,
  low-pass -90 degree point 1138 Hz at the trimmed code). At rest the core term currents sit up to
  10 % above Itun, because their cascode drains sit at different levels, but the cause of the error
  is not settled. Crep was reduced to 8.9 pF as a first-cut correction, and the trim bench at tt
  now gives 1010 Hz and 982 Hz with q_bp 0.96. The correction holds only as far as the error is
  the same at every corner, which the slow and fast runs have not shown yet.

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
