Dynamic range
=============

The dynamic range of gatlog is limited by the shot noise of the weak-inversion devices of the core.
Each device on an exponential path carries about Itun (2.38 nA at tt) and adds a noise current of
2q·Itun at its state node. The core multiplies that noise by the same factor as the signal, so the
dynamic range against full scale depends only on the state capacitance C = 10 pF and on the count K
of noise sources, each weighted by its transfer to the low-pass output:

    DR = 10·log10(n·UT·C / (q·K)) = 63.3 dB − 10·log10(K),  noise from 100 Hz to 10 kHz

Full scale is a sine of 1 uA peak at the low-pass output. The limit is 55 dB at tt (row dr), with a
stretch goal of 58 dB.

Noise count of the core
-----------------------

The count follows gatlog_core.spice as built. A source at node 2 reaches the low-pass output with
twice the in-band power of one at node 1. A mirror counts its diode and its output device, each at
its own current. A follower adds Itun/If, where If is its bias current (56.3 nA). Cascodes add no
noise of their own. A reference device and its Itun feed move the source node of their group, so
they count with the net weight of the terms on that node: +1 on node 1 (two positive terms, one
negative) and 0 on node 2 (one positive, one negative). The master of the tuning chain (tm, tp and
pm) feeds both the node-1 reference (pc1) and the node-1 constant term (pc4), and a common change of
Itun leaves the node balanced at rest, so it does not count.

======  ================================================  ==========  ======
Node    Devices                                           Current     Count
======  ================================================  ==========  ======
1       p1a, p1b (positive terms)                         Itun each   2
1       md1, mo1 (mirror of the positive terms)           2·Itun      4
1       n1 (negative term)                                Itun        1
1       ts, td, pc4 (constant term, its diode and feed)   Itun each   3
1       r1, pc1 (reference and its feed)                  Itun each   2
2       p2, n2 (positive and negative terms)              Itun each   2 × 2
2       md2, mo2 (mirror of the positive term)            Itun each   2 × 2
2       r2, pc2 (reference and its feed)                  Itun each   0
1, 2    f1, f2 (followers)                                56.3 nA     0.1
======  ================================================  ==========  ======

The count gives K = 20.1 and a bound of DR = 50.3 dB. Even the eight exponential devices of the
state-space form alone give K = 8 and 54.2 dB, so the 55 dB limit cannot be met by this
architecture.

Measured dynamic range
----------------------

The noise bench (a command bench) settles the whole circuit from a supply ramp at the fixed code,
takes the operating point from the end of that transient and runs .noise with the low-pass output
current as the output. On the extracted core at tt (fixed code 24) it gives:

==============  ===========
Figure          Value
==============  ===========
noise_rms       3.36 nA
dr_db           46.45 dB
==============  ===========

The run is ``signoff sim signoff/gatlog.toml noise --corner tt --samples 0`` on the extracted core
with the other blocks' schematics, with expander biases of 1.031 uA and 1.008 uA. The schematic of
commit b6ae319 gave 46.88 dB. With the lead capacitor of node 2 and the longer dummy followers (f0
under mismatch, attempt 2) the same run at fixed code 25 gave 3.21 nA and 46.87 dB, with expander
biases of 1.018 uA and 1.008 uA.

The figure misses the 55 dB limit by 8.1 dB and the bound of the count by 3.4 dB. Two of three
attempts are recorded (Dynamic range, attempts 1 and 2). Attempt 2 filtered vr, the gate of the vlg
follower, and reached 47.74 dB, but was withdrawn because the slow-corner trim bench stopped in the
reset. The limit stays at 55 dB, and the third attempt goes to the core.

Origin of the noise
-------------------

A .noise run of the same deck with per-device summaries (100 Hz to 10 kHz, tt, extracted core,
devices grouped by their nets) splits the output noise power as follows.

==================================================  ===========
Source                                              Share
==================================================  ===========
vbp diode and its feed (xpp, xnp, xnin)             25.9 %
node-1 mirror md1, mo1                              17.2 %
node-2 mirror md2, mo2                              14.5 %
vr diode and feed, vbnl line, vlg follower          12.5 %
source drivers (with their vbnl units)              6.6 %
node-1 constant term ts, td and feed pc4            6.5 %
followers f1, f2 and their loads                    6.2 %
node-1 pairs and cascodes                           3.4 %
node-2 pairs and cascodes                           3.3 %
node-1 reference feed pc1                           3.2 %
compressor, ORA and expanders                       0.7 %
==================================================  ===========

Three effects account for the gap between the count and the measurement:

- The kit's sg13_lv pMOS model gives about 1.9 times 2qI of white channel noise in weak inversion
  (a 3u/8u device at 4.6 nA, read between 5 and 10 kHz), while the nMOS gives 0.99 times 2qI (40u/5u
  at 2.3 nA). Each pMOS in the count (md1, mo1, md2, mo2, pc1 and pc4) therefore counts almost
  twice, which raises K to about 29 and lowers the bound to 48.7 dB. The two mirrors are a third of
  the output noise.
- The bias lines add 38 % of the noise power, and 26 % comes from the vbp diode and its feed.
  Their noise reaches the output through the vbp copies of the bias block itself, xpr (vr, then
  vlg) and xpl (vbnl), while the signal-path copies add under 1 %. Flicker is 39 % of the total.
  Without the bias lines the same core would reach 48.55 dB.
- The v2f follower drives the low-pass expander directly, so its noise is not shaped by the filter
  and counts more than Itun/If.
