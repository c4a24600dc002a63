Trim logic
==========

The trim logic (rtl/gatlog_trim.sv) runs the start-up successive approximation of the tuning code.
It spends two clock cycles on each bit from b5 to b0, keeps the largest code whose ramp stays below
vhi, and then freezes the code and switches the half-unit cell on. In ngspice it runs through d_cosim
(rtl/gatlog_trim_cosim.sv), with kit buffers between it and the analog pins.

Ports
-----

=============  =========  ==============================================================================
Port           Direction  Function
=============  =========  ==============================================================================
clk            input      bench clock, 1.511 kHz (period T = 661.8 us)
rst_n          input      asynchronous reset, low through power-up
cmp            input      comparator output, high when the ramp is above vhi; sampled on a falling edge
code[5:0]      output     tuning code, 100000 in reset
half           output     half-unit DAC cell, high once the code is frozen
integrate      output     high while irep charges Crep
ramp_reset     output     high while Crep is held at vlo
trim_en        output     powers the target pair, replica and comparator; low once the code is frozen
precharge      output     high while the logic is in reset, so that C1 and C2 are held at the dummy level
done           output     high once the code is frozen
=============  =========  ==============================================================================

Registers
---------

Every register but the synchroniser is reset asynchronously by sync[1], the synchronised reset.

================  ==========  ===========  ============================================================
Register          Clock edge  Reset value  Function
================  ==========  ===========  ============================================================
sync[1:0]         rising      00           two-stage reset synchroniser, reset by rst_n
integrate_q       rising      0            toggles at every rising edge until done, one period a bit
ramp_q            falling     1            ramp reset from the falling edge after the hold
code_q[5:0]       falling     100000       trial code
bit_q[2:0]        falling     5            bit under trial
done_q            falling     0            code frozen
================  ==========  ===========  ============================================================

rst_n also forces every output to its reset value directly, so the outputs are defined from time zero
even where no reset edge is seen.

Sequence
--------

While rst_n is low the code is 100000, ramp_reset, trim_en and precharge are high, and integrate,
half and done are low. After the release the synchroniser takes two rising edges, and b5 integrates
from the third. For each bit:

==================================  =========  ==========  ====================================================
Clock interval                      integrate  ramp_reset  Action
==================================  =========  ==========  ====================================================
rising edge k to k+1                1          0           Crep charges for exactly T
rising edge k+1 to falling edge     0          0           ramp held, comparator settles
falling edge                        0          1           cmp sampled: high clears the bit, next bit set as trial
falling edge to rising edge k+2     0          1           Crep reset to vlo, DAC settles
==================================  =========  ==========  ====================================================

After b0 is decided, done and half rise and trim_en falls on the same falling edge, at most 14.5
cycles after the release (the figure depends on where in the period the release falls), within the
16 cycles of the specification. integrate stays low and ramp_reset high from then on.

cmp reaches the code register without a synchroniser. The ramp is held for half a period before the
falling edge that samples cmp, so the comparator has settled unless the ramp lies within its
resolution of vhi, where either decision is within the trim's own error. Only the bit under trial
depends on cmp, and a register left metastable resolves within nanoseconds, long before the DAC
settles for the next integration. A two-stage synchroniser would add a clock period to every bit
and gain nothing.

Flow
----

flow/run.sh takes the logic through the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2)
from synthesis to detailed routing, in build/flow or, as bench flow, in the run's own folder. It then
extracts the routed parasitics with the platform's RC rules and times the design twice in OpenSTA,
once with sg13g2_stdcell_slow_1p08V_125C and once with sg13g2_stdcell_fast_1p32V_m40C, each with
setup, hold, recovery and removal checks. scripts/flow_report.py reads the router's metrics and the
two timing logs and prints the figures. A missing tool or Liberty file, a failed step, or a report
that does not read makes the bench fail.

The constraints (flow/gatlog_trim.sdc) are:

- the clock at 1.511 kHz with a 5 % derate on every delay (0.95 early, 1.05 late);
- cmp and rst_n as asynchronous inputs, with a false path from each. cmp comes from a
  continuous-time comparator and is held for half a period before the falling edge that samples
  it, and rst_n is released through the synchroniser;
- inputs driven by sg13g2_buf_1, and outputs loaded with 12 fF, one sg13g2_buf_1 and about 50 um
  of wire to the macro;
- integrate and ramp_reset within 331 ns of the clock edge that moves them, because their delays
  set the integration time (0.05 % of f0); the other outputs within 20 us, which leaves the DAC
  311 us (seven time constants of 45 us) of the half period before the next rising edge.

The configuration (flow/config.mk) repairs at both corners with a hold margin of 0.1 ns, builds the
clock tree in clusters of at most 8 sinks (the Liberty fanout limit) without dummy loads, and fills
with fill cells only, because decap cells break rule M1.b. The flow's `make lvs` fails as installed
and is not run, and neither is KLayout's DRC on the flow's GDS.

Results of `signoff sim signoff/gatlog.toml flow` on commit 261063e (about 65 s on 2 cores):

=============================================  ===========  ===========
Figure                                         slow         fast
=============================================  ===========  ===========
worst setup slack (ns), integrate output       329.25       330.27
worst hold slack (ns), sync[0] to sync[1]      0.304        0.128
figure slack_slow_ns / slack_fast_ns (ns)      0.3039       0.1277
=============================================  ===========  ===========

The routed design has 97 cells (fill cells not counted) on 1383 um2, in a 150 um by 150 um die
with a 110 um core. The detailed router ended with no violation, check_antennas found none, and no
slew, capacitance, fanout, pulse-width or period violator was reported at either corner
(violations = 0). The kit gives one RC rule set, which is used at both corners.

Logic bench
-----------

benches/logic_bench.sv runs the logic beside the real-number model (model/gatlog.sv), each pair with
its own clock and reset. The model's ramp path is set in full by the bench, and the replica
capacitance of each case puts the target halfway between the ramps of two neighbouring codes, so
that the ideal code of the case is known. Every case checks that:

- while rst_n is low, at every output change and every clock edge, the outputs hold their reset
  values (code 100000, precharge, trim_en and ramp_reset high, the others low);
- half never differs from done, so it is high exactly once the code is frozen;
- done rises within 16 clock periods of the last release (periods in which the clock was held do
  not count);
- the frozen code equals the ideal code, and code, half, trim_en, precharge and done hold for four
  cycles after the freeze.

The cases are the 64 ideal codes 0 to 63 with a plain trim, and six at single codes:

========================  ==========  ==================================================================
Case                      Ideal code  Disturbance
========================  ==========  ==================================================================
clock_stop_hold           23          clock held high for 5 periods in the hold after b3's integration
clock_stop_ramp_reset     42          clock held low for 5 periods in b1's ramp reset
clock_stop_integrate      63          clock held during b4's integration, reset asserted while it is
                                      held, clock restarted, reset released
reset_integrate           0           reset for 1.3 periods during b2's integration
reset_pulse_hold          31          2 us reset pulse in the hold after b0's integration
reset_after_freeze        32          reset for 1.3 periods one period after the freeze
========================  ==========  ==================================================================

A clock held during an integration lengthens it, so that bit is spoiled and only a reset recovers the
right code, which is what clock_stop_integrate checks. Every case must restart cleanly and freeze its
ideal code.

benches/logic_reset.sv is the reset test. It starts with every input unknown. One copy of the logic
sees rst_n go from x to 0 while clk and cmp are still unknown; a second copy has rst_n low from time
zero and sees no reset edge. The clock starts at 50 us, the reset is released at 1.6 periods,
and cmp then moves at rising edges from a fixed pseudo-random pattern until both copies have frozen.
Each output bit of either copy that is x or z at any change, any clock edge or the start of the
reset counts once (unknown_outputs, out of 24). The test fails to run if a copy has not frozen
within 20 periods.

Both run in bench logic (benches/logic.sh), which compiles them with Icarus and fails if either does
not compile, exits non-zero, or prints its figure other than once. Results of
`signoff sim signoff/gatlog.toml logic` on commit 261063e (about 15 s): failures = 0 over 70 cases,
unknown_outputs = 0. The freeze took 14.489 cycles in the plain cases and 13.70 to 14.49 cycles in
the others.

The planted fault logic_compare_sense (tests/faults/logic_compare_sense.patch) inverts the compare
sense, so that a trial bit is cleared when cmp is low. On a patched copy of commit 261063e the logic
bench reported failures = 280, every case freezing a wrong code.
