Dynamic range, attempt 3
========================

Row dr (at least 55 dB at tt) is missed. This is the third of three recorded attempts. It went for
the bound of the form rather than for one group of the noise: the constant term of node 1 became a
copy of the reference on s1, the mirrors of the positive terms became thick-oxide, the state
capacitors moved onto vlg, and the state followers got a quieter and larger bias. The figure rose
from 46.9 dB to 51.0 dB on the extracted core, and every row held at every corner without mismatch.
Under mismatch, row f0_drift_mismatch, which the circuit before the attempt meets, stopped on two of
its six samples at the 10 % check of the expander biases, so the change was withdrawn. The circuit
files are as they were before the attempt, and the change stays in commit 674c971 as a record.

What was built
--------------

The circuit is gatlog_core.spice, gatlog_bias.spice and gatlog.spice at commit 674c971, drawn by
layout/gatlog_core.py at the same commit.

Constant term of node 1
  The -1 term of node 1 was an nMOS mirror (xts1-6, xtd1-6 and their thick-oxide cascodes) of a fourth
  pMOS tuning copy (xpc4). It is now xu1, a copy of the reference xr1 (40u/5u, 8 fingers) on s1 with its
  gate on v1f, draining into v1 through the cascode xku1 like the negative term. Its current is the
  reference's by construction, and the terms on s1 are +1, +1, -1 and -1, so a move of s1 changes no
  net current into node 1. The reference, its feed xpc1 and the source driver of node 1 drop out of
  the count, and the mirror, its diode and the fourth copy are gone. xu1 sits in the common-centroid
  row of node 1.

Thick-oxide mirrors of the positive terms
  The mirrors were cascoded sg13_lv_pmos (3u/8u), whose model carries fnto = 1.85. They are now
  sg13_hv_pmos (fnto = 1.0, no gate tunnelling), 12u/8u in two fingers, a common-centroid quad for
  each node in a row of their own. Their VSG at 4.8 nA is 0.62 V at the slow corner, where g1 must sit
  at least 0.1 V over the pair cascodes' sources (0.58 V), so a diode connection does not fit at
  1.1 V. The gate h1 is held by an nMOS follower xmf1 (4u/1u, two vbnl units) one VGS below the input
  node g1, which the pair cascodes drain into. The output xmo1 drains straight into v1, because the
  thick-oxide device moves only 0.5 % per volt of drain, and the thin-oxide cascodes went. 0.15 pF on
  g1 (xcg1, to vlg) sets the margin of the loop that the follower closes. Node 2 has the same.

State capacitors on vlg
  The compressor, the dummy and the expanders have their sources on vlg, so vlg noise entered the
  filter like an input while C1 and C2 were grounded. The bottom plates of C1, C2 and Crep (the
  Metal5 sheet of the capacitor array) and the driver capacitors are now on vlg, which became a port
  of the core, so a move of vlg moves the states with it.

State followers
  The loads of the state followers copied vbnl, whose noise, mostly that of the vbp diode, moved v1f
  and v2f together. They now copy vbn, the ibias diode, at 0.2 uA (one 4u/4u unit; vbn became a port
  of the bias block and of the core), and the followers are 0.6u x 4.5u, four times the W/L at the
  same gate area, so their VGS stays near what it was and the pairs keep 167 mV or more of drain
  voltage at the fast corner (152 mV before).

Trim centre
  The new devices on the state nodes made the core 1.1 % slower at the same code, so the plates of C1
  and C2 are 1.1 % smaller and the trim finds the same codes as before (25, 39 and 13).

The benches changed with it, and went back with it. The stability bench measured the two mirror
loops (cut at h1 and h2, with both state nodes held at AC ground while they are measured), dc_table
held xu1 to 5 UT and no longer listed the removed nodes, and the static decks of the trim bench
skipped gmin and source stepping (Design failures, Second operating point at 0 C). The split of the
output noise is measured by scripts/noise_split.py, which has its own tests and stays in the project
with groups for the circuit as it is; the groups of the attempt are in the script at commit 674c971.

Count as built
--------------

K = b1 × the sum of the counts, with b1 = 0.936 and DR = 63.7 dB − 10·log10(K) at 2.38 nA (Dynamic
range). fnto is the kit's white-noise factor of the device's model: 1.0 for sg13_lv_nmos and
sg13_hv_pmos, 1.85 for sg13_lv_pmos.

======  ===================  ===================================  ==========  ======  ====  =====
Node    Device               Role                                 Current     Weight  fnto  Count
======  ===================  ===================================  ==========  ======  ====  =====
1       xp1a                 positive term, gate vin              Itun        1       1.0   1
1       xp1b                 positive term, gate vdum             Itun        1       1.0   1
1       xn1                  negative term, gate v2f              Itun        1       1.0   1
1       xu1                  constant term, gate v1f              Itun        1       1.0   1
1       xmd1                 mirror diode of the positive terms   2·Itun      1       1.0   2
1       xmo1                 mirror output                        2·Itun      1       1.0   2
1       xr1                  reference, gate v1f                  Itun        0       1.0   0
1       xpc1                 reference feed                       Itun        0       1.85  0
1       xfd1, xsd1, xle1     source driver                        0.25 uA     0             0
1       xmf1, xml1           mirror follower, inside its loop     0.1 uA      0             0
2       xp2                  positive term, gate v1f              Itun        2       1.0   2
2       xn2                  negative term, gate vdum             Itun        2       1.0   2
2       xmd2                 mirror diode                         Itun        2       1.0   2
2       xmo2                 mirror output                        Itun        2       1.0   2
2       xr2, xpc2            reference and feed                   Itun        0             0
2       xfd2, xsd2, xle2     source driver                        0.25 uA     0             0
2       xmf2, xml2           mirror follower, inside its loop     0.1 uA      0             0
======  ===================  ===================================  ==========  ======  ====  =====

The sum is 16 and K = 15.0, a bound of 52.0 dB for the core. The same rules give the core before
the attempt a sum of 28.5 (K = 26.7, 49.4 dB): its node-1 constant term counted its copy, diode and
pMOS feed (3.85), the reference and its pMOS feed on node 1 counted 2.85, and each thin-oxide mirror
device counted 1.85 times its current.

Figure
------

=============  ===========  ===========
Figure         Value        Limit
=============  ===========  ===========
dr_db          51.00 dB     55 dB
noise_rms      1.99 nA
=============  ===========  ===========

The figure is from the extracted core (build/gds/gatlog_core.gds, extracted by Magic) with the
schematics of the other blocks, by ``signoff sim signoff/gatlog.toml noise --corner tt --samples 0``
at commit 674c971 (fixed code 25), with expander biases of 1.017 uA and 1.008 uA. The core before
the attempt gave 46.87 dB in the same bench (3.21 nA, commit 08154dc).

Origin of the noise
-------------------

``python3 scripts/noise_split.py build/signoff/gatlog.sim.noise/spec/noise/tt`` at commit 674c971 on
that run splits the output noise power as below. The column before is the circuit without the
attempt (noise bench at commit 08154dc, 46.87 dB), split by the same script with groups for the
devices that the attempt removed.

=============================================  ===========  ===========
Source                                         Before       After
=============================================  ===========  ===========
node-1 mirror                                  17.1 %       19.4 %
node-2 mirror                                  14.3 %       19.0 %
node-1 terms (before: xp1a, xp1b, xn1)         4.9 %        17.6 %
node-1 constant term, its diode and feed       6.3 %        0.0 %
node-1 reference xr1 and feed xpc1             4.8 %        0.0 %
node-2 terms xp2, xn2                          6.4 %        17.3 %
follower f2 with its load                      5.2 %        9.5 %
follower f1 with its load                      1.2 %        2.5 %
vbp diode and its feed                         24.4 %       6.7 %
ibias diode and the vbn line                   1.9 %        3.3 %
vr diode and its feed                          6.3 %        1.3 %
vbnl line                                      4.5 %        0.0 %
vlg follower, compressor, dummy, ORA,          2.7 %        3.2 %
expanders
=============================================  ===========  ===========

The total power after the attempt is 0.39 times the power before. A node-1 term makes 4.4 % of it,
so the count's 16 units are 70 % and the devices of the count make 73 %. What the count leaves out
costs about 1.5 dB: the v2f follower, which drives the low-pass expander directly, and the rest of the
bias noise, which still reaches the output through vlg, vdum and the followers' loads (about 0.5 dB
in all, from 1 F on one bias node at a time in a design-time copy of the bench's deck).

Check of the other rows
-----------------------

Every run below is ``signoff sim signoff/gatlog.toml BENCH --corner CORNER --samples 0`` at commit
674c971 on the extracted core with the other blocks' schematics, except the drawn-core configuration
(``signoff sim signoff/gatlog_core.toml trim``) and the mismatch runs, which name their samples.

=================================================  ==========  ================  ================  ================  ==================
Figure                                             Bench       tt                slow              fast              Limit
=================================================  ==========  ================  ================  ================  ==================
f0 after trim, worse of band-pass and low-pass     trim        1007.7 Hz         993.85 Hz         1011.7 Hz         950 to 1050 Hz
band-pass peak / low-pass -90 degrees              trim        997.3 / 1007.7    993.9 / 1005.7    1002.6 / 1011.7
q_bp                                               trim        0.953             0.947             0.992
trim code                                          trim        25                39                13
clock cycles to the frozen code                    trim        14.489            14.489            14.489            at most 16
supply current                                     trim        9.60 uA           8.14 uA           11.05 uA          at most 20 uA at tt
f0 after trim, drawn-core configuration            trim        1007.7 Hz         993.85 Hz         1011.7 Hz         950 to 1050 Hz
THD, 500 nA peak at 200 Hz                         thd         0.466 %           0.560 %           0.542 %           at most 1 %
least phase margin                                 stability   59.7 deg          59.3 deg          58.4 deg          at least 45 deg
settling after the supply ramp                     startup     2.14 ms           2.75 ms           2.16 ms           at most 5 ms
recovery after the full-scale tones                recovery    0.71 ms           0.91 ms           0.59 ms           at most 5 ms
f0 trimmed at one end, kept at the other (worse)   drift       1012.8 Hz         983.3 Hz          1029.2 Hz         950 to 1050 Hz
least drain voltage of the exponential devices     dc_table    10.05 UT          13.48 UT          5.22 UT           at least 5 UT
largest leakage into an Itun node                  dc_table    4.76 pA           2.15 pA           14.71 pA          at most 20 pA
largest line leakage                               dc_table    0.042 %           0.018 %           0.186 %           at most 1 %
f0 at the fixed code, 0 C / 70 C                   open_loop   1012.8 / 991.3    820.3 / 811.7     1218.3 / 1223.3   reported
=================================================  ==========  ================  ================  ================  ==================

The least phase margin is that of the vlg regulator at every corner (76.3 to 81.2 degrees before),
whose output now carries the state capacitors' bottom plate; the new mirror loops keep 70 degrees or
more. Before the attempt the same benches gave 997.8, 1001.9 and 993.8 Hz after trim, 8.88 uA, THD
of 0.53, 0.66 and 0.41 %, and 67.1, 67.9 and 63.6 degrees (README, Results).

Under mismatch, at tt, the same commit gave:

================================================================  ==============================================
Run                                                               Result
================================================================  ==============================================
``trim --samples 3``                                              1023.3 and 989.9 Hz; sample 3 stops in run A at
                                                                  the 10 % check, low-pass expander at 0.872 uA
``drift --samples 6`` (row f0_drift_mismatch)                     8 of 12 runs at 971.2 to 1018.2 Hz; samples 3
                                                                  and 4 stop at the 10 % check (low-pass 0.856
                                                                  uA, band-pass 1.116 uA), at both temperatures
``drift --samples 6 --seed 2``                                    all 12 runs pass the check, at 941.9 to 1032.3
                                                                  Hz; sample 20002 trimmed at 0 C and kept at
                                                                  70 C is under 950 Hz
the circuit before the attempt, ``drift --samples 6 --seed 2``    8 of 12 runs stop: six at the 10 % check
                                                                  (low-pass 0.836 to 1.122 uA), one at the
                                                                  operating-point comparison and one with the
                                                                  band-pass expander latched at zero; the
                                                                  others at 982.6 to 1049.2 Hz
================================================================  ==============================================

A variant with mirrors of four times the area (24u/16u) kept all three trim samples inside the check
(982.9 to 1032.2 Hz) and stopped one of six drift samples (band-pass 1.130 uA at 0 C). Its extraction
numbers the devices differently, so its samples are other draws.

DRC, LVS and extraction of the drawn core pass (``signoff run signoff/gatlog_core.toml --only
drc,lvs,pex`` at the same commit). The two planted faults were made again on the new files at that
commit and apply to a clean copy, but their rows (THD at the fast corner, LVS) were not run on patched
copies, since the change was withdrawn first. The crossings of the specification's ranges (``make
crossings``) and the mismatch share study (``make mismatch``) were not run on the attempt.

Analysis
--------

The change was withdrawn because row f0_drift_mismatch, met before, stopped on two of its six samples
at the 10 % check of the expander biases. The check guards against a latched core, and the biases
that trip it come from the spread of the expander biases under mismatch (Design review of the gatlog
plan, third round, T3), which this attempt did not set out to change. The seed-2 runs show that the
row is a matter of the draw in both circuits: before the attempt four of six other samples trip the
same check. The count of the mirrors' matching (96 um2 of thick oxide against 24 um2 of thin, the
same sigma of VT by the kit's coefficients) and of the constant term (two 200 um2 devices in place of
two 60 um2 chains) does not predict a wider spread, but no run measured it. The attempt can come back
once the spread of the expander biases is small enough for that check.

The three attempts and their figures on the noise bench at tt:

=======  ==================================================  ===========  =======================
Attempt  Change                                              dr_db        State
=======  ==================================================  ===========  =======================
1        the core as first drawn                             46.88 dB     schematic, commit b6ae319
2        vr filtered (gate of the vlg follower)              47.74 dB     extracted, withdrawn
3        S1 signs to zero, thick-oxide mirrors, states on    51.00 dB     extracted, commit 674c971
         vlg, quiet and larger state followers
=======  ==================================================  ===========  =======================

The bound of the form follows from DR = Itun/(q·ω0·b1·K): at a given f0 the dynamic range depends
only on n·UT·C and on K, C is set at 10 pF by the specification and the full scale at 1 uA peak by
the row. The least count of the state-space form is eight exponential devices, K = 7.49, and 55.0 dB
(Design review of the gatlog plan, third round, T1), so the limit sits exactly on the floor and
leaves nothing for any other source. That floor needs positive terms that add no devices of their
own. With grounded capacitors a positive term is a current sourced into the state node, which takes
a pMOS: either the mirror of this core, whose diode and output each count the term's current (16
instead of 8 with thick oxide, 52.0 dB), or a pMOS exponential device gated by a level-shifted state,
which keeps the count near 8 only with thick oxide (thin oxide gives 10.7, 53.5 dB). A thick-oxide
pMOS needs 0.62 V of VSG at the slow corner, on top of its own source driver and 5 UT of drain, from
1.1 V, which the gate-driven core with its lifted log-domain sources does not leave. Even at that
floor the followers and the bias lines, which this attempt brought down to 27 % of the output noise,
would put the figure under 55 dB.

What is left within this form is worth little: the v2f follower (9.5 %) can go to weak inversion
only if the pair cascodes lose the drain voltage that its VGS gives them at the fast corner, and the
remaining bias noise is about 0.5 dB. Row dr is therefore out of reach of this architecture. It stays
printed as unmet with its best figure, 51.0 dB on the extracted core at tt, and the limit is kept.
