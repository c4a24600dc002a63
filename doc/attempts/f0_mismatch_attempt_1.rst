f0 under mismatch, attempt 1
============================

Row f0_mismatch (950 to 1050 Hz after trim, six mismatch samples at each corner, with both expander
biases within 10 %) is missed. This is the first of three recorded attempts. It enlarged the pMOS
mirrors of the core, the largest group in Mismatch share of f0, and was withdrawn.

What was built
--------------

The mirror devices xmd1, xmo1, xmd2 and xmo2 went from 3u/8u to 6u/16u, four times the gate area, so
that their threshold offset falls by half. The cascodes xmc and xmk kept their size. No other device
changed.

Figures
-------

Both runs are ``signoff sim signoff/gatlog.toml trim --corner tt --samples 6 -j 6 --schematic`` in
clones of commit b10b679, one unchanged and one with the mirrors above. The core is the schematic,
so the samples draw other offsets than the extracted core of CI, but the two runs draw the same ones.
Sigma is over the six samples, in % of their mean.

==========================  ==============  ==============
Figure                      b10b679         attempt 1
==========================  ==============  ==============
band-pass peak, nominal     995.9 Hz        1029.5 Hz
low-pass -90 degrees        965.0 Hz        974.5 Hz
f0 after trim, samples      930.5 to 983.7  944.9 to 999.6
band-pass peak, sigma       2.13 %          2.14 %
low-pass expander, sigma    4.83 %          3.64 %
band-pass expander, sigma   2.56 %          2.42 %
==========================  ==============  ==============

The spread of f0 did not move. The low-pass bias spread fell by a quarter, but the band-pass peak
rose by 3.4 % in every sample and the low-pass point by only 1 %, so the split between the two
grew from 3.2 % to 5.6 %. The larger gate capacitance on g2 delays the V1 term of node 2, which is
the cause of that split (Design review, finding 2).

Where the spread comes from
---------------------------

Two more runs of the same bench on b10b679 gave mismatch only to a part of the circuit, by mm_ok=0
on every other device in design-time copies of the netlists (the method of Mismatch share of f0):

==========================================================  ==========================  ============
Devices with mismatch                                       band-pass peak, 6 samples   sigma
==========================================================  ==========================  ============
replica path: replica, target, comparator, xfr, xfl, Crep   995.9 or 1026.2 Hz          1.56 %
everything else                                             970.0 to 999.1 Hz           1.12 %
==========================================================  ==========================  ============

With only the replica path drawing offsets, the trim landed on code 25 or 27 and f0 moved by a
whole 3 %, so the replica path alone is as large as the rest of the circuit. The tuning copies
share one subcircuit line and stayed in the second group.

Outcome
-------

Withdrawn. Attempt 2 removes the split at its cause instead.
