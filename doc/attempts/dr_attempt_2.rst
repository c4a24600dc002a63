Dynamic range, attempt 2
========================

Row dr (at least 55 dB at tt) is missed. This is the second of three recorded attempts. The change
described here raised the figure by 1.29 dB but was withdrawn, because the trim bench could no longer
run at the slow corner. The circuit files are as they were before the attempt.

What was built
--------------

The log-domain ground vlg is made by the flipped follower xna in gatlog_bias, whose gate sat on vr, the
drain of the strong-inversion diode xnr fed by the vbp copy xpr. The noise of xpr, xnr and the vbp
diode itself (xpp and its feed xnp, xnpk, xnin) moved vlg. A moving vlg reaches the core through vin and
vdum but not through the state capacitors, so it enters like an input signal. In attempt 1 these
sources made most of the 41 % that the bias lines added.

The change put the gate of xna on vrf, a copy of vr through a low-pass filter:

========  ==========================================  ========================================
Device    Size                                        Purpose
========  ==========================================  ========================================
xpf       sg13_lv_pmos 0.15u/20u, gate at vss         pseudo-resistor from vr to vrf
xcf       cap_cmim 115u x 115u (20 pF) to vss         filter capacitor
xsf       sg13_lv_nmos 1u/0.5u, gate on precharge     bypass while precharge is high
========  ==========================================  ========================================

The resistor is a long pMOS whose gate sits at vss, so its channel conducts with a VSG equal to vr.
It is about 0.3 GOhm at tt, which puts the corner near 27 Hz, and it stays between 0.06 and 0.75 GOhm
over the corners. The only DC load on vrf is the gate tunnelling of xna (and the simulator's shunt
conductance), so vrf sat 0.25 mV below vr at tt. The bypass switch closes while precharge is high,
so vrf follows vr through the supply ramp and the reset, and the filter holds no stale charge at the
release. Precharge reached gatlog_bias as a new port, carried by the xbias line of gatlog.spice. The
filter draws no supply current.

The vbp line itself is not filtered. Every unit on it is a thin-oxide pMOS whose gate tunnels 5 pA at
tt and 25 pA at the fast corner (4u/4u at VSG 0.4 V, drain at 0.5 V). With some 26 units on the
line, a filter resistor above about 0.15 MOhm would move every copy by more than 0.3 % at the fast
corner, and a corner below 100 Hz would then take 10 nF. A loop that puts the vbp diode's own gate
behind the filter keeps the ratios, but the gain of that loop, several hundred, multiplies the filter
corner by as much. The vr node is different, because it drives only the gate of xna at a VGS of about
0.13 V, and vlg needs to hold its level only to a millivolt.

Figure
------

=============  ===========  ===========
Figure         Value        Limit
=============  ===========  ===========
dr_db          47.74 dB     55 dB
noise_rms      2.90 nA
=============  ===========  ===========

The figure is from the extracted core (build/gds/gatlog_core.gds, extracted by Magic) with the
schematics of the other blocks, by ``signoff sim signoff/gatlog.toml noise --corner tt --samples 0``
at fixed code 24, with expander biases of 1.031 uA and 1.008 uA. The same bench on the same core
without the filter gave 46.45 dB (noise_rms 3.36 nA), so the filter gains 1.29 dB.

The checks with the change, on the same configuration:

==================  ======  ==========================  ================
Row                 Corner  Value                       Limit
==================  ======  ==========================  ================
startup             tt      2.11 ms                     5 ms
startup             slow    2.86 ms                     5 ms
startup             fast    2.57 ms                     5 ms
thd                 tt      0.43 %                      1 %
thd                 slow    0.49 %                      1 %
thd                 fast    0.36 %                      1 %
f0 after trim       tt      965.6 Hz (code 26)          950 to 1050 Hz
f0 after trim       slow    no value (run A stopped)    950 to 1050 Hz
supply current      tt      8.84 uA                     20 uA
==================  ======  ==========================  ================

Without the change the same netlists gave start-up in 2.87 ms at slow, THD of 0.43 % at tt and
0.49 % at slow, and at tt the same trim (code 26, 965.6 Hz), so the filter moved none of these. At the
slow corner the trim bench's run A stopped at 108 us, while precharge was still high, with a timestep
too small. The same run without the filter, on otherwise identical netlists, trimmed to code 41 and
974.95 Hz. A likely cause, not confirmed by a run, is that the bypass switch hangs the 20 pF on vr
during the reset, and xpr charges it with about 0.2 uA, so vr and vlg take some 30 us to come up. The
first cut of the filter (a diode-connected 1u/1u pMOS as the resistor and 5 pF) also stopped the
start-up bench at the slow corner, 25 us into the run. An earlier trim run at the slow corner without
the filter, on netlists of a few hours before, stopped the same way at 107 us, so that part of the
reset is fragile in any case. The change was withdrawn.

Origin of the noise
-------------------

A design-time copy of the bench's deck, with per-device summaries of .noise (100 Hz to 10 kHz, tt,
extracted core), splits the output noise power as follows. The extracted devices are grouped by
their nets.

==========================================  ===========  ===========
Source                                      Before       After
==========================================  ===========  ===========
vbp diode and its feed (xpp, xnp, xnin)     25.9 %       8.5 %
vr diode and its feed (xnr, xpr)            6.7 %        0.0 %
vr filter (xpf, xsf)                        --           0.7 %
vlg follower (xpa, xna and cascodes)        1.7 %        2.3 %
vbnl line (xpl, xnl)                        4.1 %        5.5 %
node-1 mirror md1, mo1                      17.2 %       23.2 %
node-2 mirror md2, mo2                      14.5 %       19.6 %
source drivers (with their vbnl units)      6.6 %        9.0 %
follower f2 (with its load)                 5.0 %        6.7 %
node-1 pairs and cascodes                   3.4 %        4.6 %
node-2 pairs and cascodes                   3.3 %        4.4 %
node-1 reference feed pc1                   3.2 %        4.4 %
node-1 constant term ts, td and feed pc4    6.5 %        8.8 %
follower f1 (with its load)                 1.2 %        1.6 %
compressor, ORA and expanders               0.7 %        0.9 %
==========================================  ===========  ===========

The total noise power with the change is 0.74 times the power without it. The bias lines fall from 38 %
to 17 % of it, and flicker from 39 % to 25 %. What is left of the vbp diode reaches the output
through the vbnl line (xpl feeds the vbnl diode) and through the current source xpa of the vlg
follower, neither of which the filter covers. The copies of vbp in the signal path (class-A bias,
dummy, expander subtraction and the ORA) add less than 1 % together. Without any noise from the bias
lines the same core would reach 48.55 dB.

Analysis
--------

The noise count of the core as built is still K = 20.1, a bound of 50.3 dB by
DR = 63.3 dB − 10·log10(K) (Dynamic range, section Noise count of the core). The changes of the
tuning copies, the followers and the cascodes alter sizes, not the number or the current of the
sources, and the followers now carry 56.3 nA. With the filter the core makes 82 % of the output
noise, and the two pMOS mirrors alone make 43 %. Filtering the bias lines can gain at most 2.1 dB (48.55 dB), so the
third attempt has to go to the core as well: fewer mirrored terms, or mirrors whose devices count
once. The vr filter can return if vr is charged fast during the reset (a stronger feed while
precharge is high) and the slow-corner trim then runs. The vbnl line could be filtered too, but only
by a loop with a thick-oxide follower, which a design-time run put at about 0.5 dB more.
