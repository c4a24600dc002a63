f0 under mismatch, attempt 3
============================

This is the third of three recorded attempts on row f0_mismatch. On top of attempt 2 it doubled the
gate area of the core's pMOS mirrors, to narrow the spread of the low-pass bias that stopped slow
sample 3, and it was withdrawn.

What was built
--------------

The mirror devices xmd1, xmo1, xmd2 and xmo2 went from 3u/8u to 6u/8u. The larger mirror node delays
the V1 term of node 2 more, so the lead capacitor and the plates around it were set again, in two
steps:

=============  ====================  ====================  =============================
Step           xcff                  C2 plates             Crep plates
=============  ====================  ====================  =============================
first          81u x 13u (1.6 pF)    48.57u wide           59.7u wide
second         68u x 13u (1.3 pF)    50.04u wide           57.85u wide
=============  ====================  ====================  =============================

The first step was estimated from schematic .ac runs and left f0 3.8 % high at tt (1027.1 and
1037.7 Hz), with the low-pass point 1 % over the band-pass peak. The second step was scaled from the
first.

Figures
-------

``signoff sim signoff/gatlog.toml trim --corner C --samples 6 -j 2`` for C in tt, slow and fast, in
clones of commit b10b679 with attempt 2 and the changes above, on the extracted core. A change of the
layout renumbers the extracted devices, so the samples do not draw the same offsets as in attempt 2.

==========  =================  ===================  ====================================
Corner      nominal, BP / LP   samples (f0)         samples stopped at the bias check
==========  =================  ===================  ====================================
tt          993.7 / 993.0 Hz   975.9 to 998.0 Hz    none
slow        995.5 / 998.5 Hz   977.2 to 1008.3 Hz   none
fast        1005.1 / 998.1 Hz  969.0 Hz (sample 6)  1 to 5 (low-pass 1.232 to 1.281 uA)
==========  =================  ===================  ====================================

At tt the spread of f0 fell to 0.9 % sigma, against 2.1 % in attempt 2, and all twelve samples at tt
and slow lie within 975.9 and 1008.3 Hz. At the fast corner the low-pass bias of the nominal circuit is
already 8.6 % over its 1.1 uA, and five samples took it past 10 %. The first step was run with samples at slow
only, where they lay at 1022.9 to 1086.0 Hz because of its offset.

Outcome
-------

Withdrawn, because five of eighteen samples give no figure, against one in attempt 2. The spread of
f0 is no longer what limits the row. The low-pass bias at the fast corner is, and its 8.6 % offset comes
from the vbp line, whose diode carries 2.3 % over its share there, and from an offset of the
low-pass state of about 3 %, the size that the leakage into the state and mirror nodes gives (16 to
25 pA in the schematic against a term current of 3 nA).
