Dynamic range, attempt 1
========================

Row dr (at least 55 dB at tt) is missed. This is the first of three recorded attempts.

What was built
--------------

The core of gatlog_core.spice at commit b6ae319. The positive terms reach the state nodes through
cascoded pMOS mirrors (3u/8u), the negative terms drain straight into the nodes through cascodes, and
the constant term of node 1 is an nMOS copy (1u/60u) of a pMOS tuning copy. The pair gates are driven
through down-shifting followers at 55.9 nA, and Itun is 2.38 nA at tt. The bias lines come from
gatlog_bias.

Figure
------

=============  ===========  ===========
Figure         Value        Limit
=============  ===========  ===========
dr_db          46.88 dB     55 dB
noise_rms      3.20 nA
=============  ===========  ===========

The figure is from the schematic, by ``signoff sim signoff/gatlog.toml noise --corner tt
--samples 0`` at commit b6ae319 (fixed code 25), with expander biases of 1.037 uA and 0.970 uA.
Earlier runs of the same bench on the schematic gave 46.91 dB on the first-cut core (commit fb362d8,
fixed code 23).

Analysis
--------

The noise count of the core as built is K = 20.1, a bound of 50.3 dB by
DR = 63.3 dB − 10·log10(K) (Dynamic range, section Noise count of the core). The kit's pMOS model gives about 1.9 times 2qI
in weak inversion, which raises the count to about 29 (48.7 dB). The bias lines add 41 % of the
output noise power, mostly flicker of the vbp diode, and the v2f follower adds 4 % unfiltered. With
eight exponential devices as the least count, the architecture is bound to 54.2 dB, so the limit
cannot be met by sizing. The next attempts go to the topology: fewer and quieter noise sources in
the core and bias lines whose noise does not reach the output.
