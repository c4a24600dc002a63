Dynamic range
=============

The dynamic range of gatlog is limited by the shot noise of the weak-inversion devices of the core.
Each device on an exponential path carries about Itun (2.38 nA at the tt trim) and adds a noise
current of 2q·Itun at its state node. The core multiplies that noise by the same factor as the signal,
so the dynamic range against full scale depends only on Itun/ω0 = n·UT·C and on the count K of noise
sources, each weighted by its transfer to the low-pass output:

    DR = Itun / (q·ω0·b1·K) = 63.7 dB − 10·log10(K),  noise from 100 Hz to 10 kHz

A source at node 1 has the band factor b1 = 0.936 and counts 1, a source at node 2 counts 2, and K
carries b1, so eight sources at node 1 alone give K = 7.49. Full scale is a sine of 1 uA peak at the
low-pass output. The limit is 55 dB at tt (row dr), with a stretch goal of 58 dB.

Noise count of the core
-----------------------

The count follows gatlog_core.spice as built. A reference device and its Itun feed move the source
node of their group, so they count with the sum of the signs of the terms on that node: +1 on node 1
(two positive terms, one negative) and 0 on node 2 (one positive, one negative). The constant term of
node 1 is an nMOS mirror of a fourth pMOS tuning copy, and counts its copy, its diode and its feed.
A mirror counts its diode and its output, each at its own current and with the white-noise factor
fnto of its model: 1.0 for sg13_lv_nmos and sg13_hv_pmos, 1.85 for sg13_lv_pmos. Cascodes add no
noise of their own, and the source drivers' noise stays inside their loops.

======  ========================  ================================  ==========  ======  ====  =====
Node    Device                    Role                              Current     Weight  fnto  Count
======  ========================  ================================  ==========  ======  ====  =====
1       xp1a, xp1b                positive terms                    Itun each   1       1.0   2
1       xn1                       negative term                     Itun        1       1.0   1
1       xts1-6, xtd1-6            constant term and its diode       Itun each   1       1.0   2
1       xpc4                      feed of the constant term         Itun        1       1.85  1.85
1       xr1                       reference                         Itun        1       1.0   1
1       xpc1                      reference feed                    Itun        1       1.85  1.85
1       xmd1, xmo1                mirror of the positive terms      2·Itun      1       1.85  7.4
2       xp2, xn2                  positive and negative terms       Itun each   2       1.0   4
2       xmd2, xmo2                mirror of the positive term       Itun each   2       1.85  7.4
2       xr2, xpc2                 reference and its feed            Itun        0             0
======  ========================  ================================  ==========  ======  ====  =====

The sum is 28.5, so K = 0.936 × 28.5 = 26.7 and the bound of the core is 49.4 dB. The state
followers and the bias lines come on top of it.

Measured dynamic range
----------------------

The noise bench settles the whole circuit from a supply ramp at the fixed code, takes the operating
point from the end of that transient and runs .noise with the low-pass output current as the output.
On the extracted core at tt (fixed code 25) it gives:

==============  ===========
Figure          Value
==============  ===========
noise_rms       3.21 nA
dr_db           46.87 dB
==============  ===========

The run is ``signoff sim signoff/gatlog.toml noise --corner tt --samples 0`` at commit 08154dc, on
the extracted core with the other blocks' schematics, with expander biases of 1.018 uA and 1.008 uA.
The figure misses the 55 dB limit by 8.1 dB.

Origin of the noise
-------------------

``python3 scripts/noise_split.py build/signoff/gatlog.sim.noise/spec/noise/tt`` runs the noise
bench's own deck once more with a per-device summary, integrates each device's output density over
the band and groups the devices by their nets. For the run above it splits the output noise power as
follows.

=============================================  ===========
Source                                         Share
=============================================  ===========
vbp diode and its feed (xpp, xnp, xnpk)        24.4 %
node-1 mirror xmd1, xmo1 and its cascodes      17.1 %
node-2 mirror xmd2, xmo2 and its cascodes      14.3 %
node-2 terms xp2, xn2                          6.4 %
node-1 constant term, its diode and feed xpc4  6.3 %
vr diode and its feed (xpr, xnr)               6.3 %
follower f2 with its load                      5.2 %
node-1 terms xp1a, xp1b, xn1                   4.9 %
node-1 reference xr1 and its feed xpc1         4.8 %
vbnl line (xpl, xnl)                           4.5 %
ibias diode and the vbn line                   1.9 %
vlg follower                                   1.7 %
follower f1 with its load                      1.2 %
compressor, dummy, ORA and expanders           1.1 %
=============================================  ===========

A node-1 term makes 1.65 % of the power, so the count's 28.5 units make 47 % of it, and the devices
of the count 54 %. The bias lines add 39 %: the vbp diode's noise reaches the output through the vbp
copies that feed vr (the gate of the vlg follower) and the vbnl line, which biases the state
followers' loads, while vlg moves the compressor, the dummy and the expanders against the grounded
state capacitors.

Attempts
--------

Three attempts on the row are recorded (Dynamic range, attempts 1 to 3):

=======  ==================================================  ===========  ================================
Attempt  Change                                              dr_db        State
=======  ==================================================  ===========  ================================
1        the core as first drawn                             46.88 dB     schematic, commit b6ae319
2        vr filtered (gate of the vlg follower)              47.74 dB     extracted core, withdrawn
3        signs on s1 to zero, thick-oxide mirrors, state     51.00 dB     extracted core, commit 674c971,
         capacitors on vlg, quiet and larger followers                    withdrawn
=======  ==================================================  ===========  ================================

Attempt 3 brought the core to its own bound in this form, K = 15.0 and 52.0 dB, and was withdrawn
because row f0_drift_mismatch stopped on two of its six samples at the check of the expander biases.
The least count of the state-space form is K = 7.49, which is 55.0 dB, so the limit sits on the
physical floor of the form and leaves nothing for the mirrors that sourcing a positive term into a
grounded capacitor takes, nor for the followers and bias lines. Row dr is out of reach of this
architecture and stays printed as unmet. Its figure in the circuit as it stands is 46.9 dB; the best
figure recorded is 51.0 dB, from attempt 3.
