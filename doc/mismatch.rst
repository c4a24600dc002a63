Mismatch share of f0
====================

The core's f0 follows the term currents at its operating point. An offset between the pairs, the
followers, the mirrors, the constant term or the source drivers moves f0 in a way that the replica does
not see, so the trim cannot remove it. The f0 budget (gatlog architecture, section Budgets) gives the
core loop 0.5 % sigma in all, about 0.25 % for each of its groups, and the iptat-to-Itun chain 1 %
sigma or less before trim. This page
gives the measured share of each group in the spread of f0 before trim.

Each group is simulated on design-time copies of the leaf netlists in which every MOS, capacitor and
resistor instance outside the group carries the kit's mm_ok=0 instance parameter, so that only the
group's own devices draw mismatch. The product netlists in circuits/ are not changed. A group is a set
of instance paths, and a device inside a local subcircuit (the followers, the pMOS tuning copies)
belongs to the group of the instance that holds it.

Results
-------

Schematic at tt (1.2 V, 27 C), at the fixed code of benches/fixed_code.inc, 50 mismatch samples for each
group. The table is from the core of commit 1deeacb. The study was not run again after the tuning
copies became three branches of 3u x 30u, the state followers 0.3u x 9u and the positive-term
cascodes 6u/6u, so the rows of the tuning copies and the followers describe the earlier sizes. Every figure is a sigma in % of the mean: f0 at the band-pass peak (BP) and at the low-pass −90°
point (LP), and the bias current of each expander. Bias max is the largest offset of either expander
bias from 1 uA over the samples, in %; it includes the +2.7 % (BP) and +2.1 % (LP) that the circuit
shows without mismatch. The budget is the sigma of f0 in %. A count in parentheses gives the samples
that reached an f0, where fewer than 50 did.

============  ========================================================  =======  =====  =======  =======  ========  =================  ===
Group         Devices                                                   f0 BP    f0 LP  Bias BP  Bias LP  Bias max  Budget             Met
============  ========================================================  =======  =====  =======  =======  ========  =================  ===
pairs         core xr1, xp1a, xp1b, xn1, xr2, xp2, xn2                  0.854    0.872  1.11     1.93     6.9       0.25               no
cascodes      core xkr1, xkp1a, xkp1b, xqp1a, xqp1b, xkn1 and node 2's  not run                                     0.25
followers     inside core xf1, xf2, xfr, xfl                            0.015    0.012  0.01     0.01     2.8       0.25               yes
mirrors (48)  core xmd1, xmc1, xmo1, xmk1 and node 2's                  1.151    1.152  2.29     4.34     11.5      0.25               no
constant      core xts1-6, xtd1-6, xkts, xktd, xkt2                     0.017    0.082  0.01     2.08     6.9       0.25               yes
drivers       core xfd1, xle1, xsd1, xsd1b, xsd1c, xsl1 and node 2's    0.015    0.016  0.00     0.02     2.7       0.25               yes
tuning        core xpm, xpc1-4, xkpm, xkc1-4, xtm1-3, xtp1-3, xktp      1.468    1.453  0.00     0.50     3.0       1, with reference  no
reference     gatlog_dac; gatlog_bias xntk, xnt, xndk, xnd, xpd         not run                                     1, with tuning
input         gatlog_compressor, gatlog_ora, gatlog_expander            not run                                     none of its own
all           every leaf device                                         2.140    2.148  4.32     5.74     15.7      none before trim   -
============  ========================================================  =======  =====  =======  =======  ========  =================  ===

Without mismatch the circuit gives f0 = 1119.3 Hz (BP) and 1076.6 Hz (LP) at this code, and the mean
over the samples of every group is within 0.3 % of that.

No group moved an expander bias by 25 %. The largest offsets come from the mirrors (−11.5 % to +10.3 %
on the low-pass bias alone), then from the pairs and the constant term (up to +6.9 % each), and with
every group on the low-pass bias reached +15.7 %. Offsets of this size are real operating points, not
latched ones, and they exceed the 10 % that the open_loop and trim benches accept. The input group,
which holds the expanders themselves, was not run.

Run
---

``make mismatch`` runs ``scripts/mismatch_share.py`` over every group, which takes about 100 minutes at
-j 2. The table was made by::

    python3 scripts/mismatch_share.py all pairs followers mirrors constant drivers tuning reference input cascodes

stopped by hand after group tuning, so reference, input and cascodes were not run. Input checks were
added to the script afterwards; it writes the same netlist copies for the groups above. For each group
the script writes the netlist copies and a private configuration into build/mismatch/GROUP/ and runs::

    signoff sim build/mismatch/GROUP/gatlog.toml open_loop --corner tt --schematic --samples 50 -j 2 --out build/mismatch/GROUP/run

The samples are signoff's own: sample k runs with ngspice seed k, so every group used seeds 1 to 50.
The per-sample figures are read from each sample's logs, because signoff writes no per-sample values
to spec/values.csv, and none at all for a row in which one sample fails. The sigma is the sample
standard deviation (n − 1) over the mean. The script writes every figure and seed to
build/mismatch/summary.json.

The netlist is the working tree at commit 7bff3e6 with uncommitted changes. The leaf files were read
once, before the first group, and every group used that one copy. Their sha256, over the nine leaf
files in the order of the configuration as the script computes it, is
c83e044bea003e39e5db19b32cf22458b2be7b7267e7b52ee42a529e4f2ecb1a; gatlog_core.spice alone was
824d8b97ab4c8e41257abd1308793469a9157c65903e1dcee255da43cd7baace. This state has the followers of
three 1u/10u devices in series and the tuning master xtm1 to xtm3 without a cascode diode. The core
and the target were changed again while the groups ran, and those changes are not in this table. This
state was never committed: the commit that followed differs from it in gatlog_bias.spice,
gatlog_core.spice and gatlog_target.spice.

The study's deck is benches/mismatch_ac.sp, which was the open_loop bench's deck until that bench
began to start from the end of a start-up (Design failures, CI run time). The script reworks it per
group and names its bench open_loop in the private configuration. The study deck differs from the
plain deck in two ways. Every run starts from the operating point without mismatch, given to ngspice
as a nodeset, with a plain Newton step ahead of optran's stepping. With the bench's own operating
point, mismatch samples at tt stopped with a timestep too small after minutes each, so 50 samples a
group could not be run. The bias check is also widened from 10 % to 50 %, because mismatch alone moves
an expander bias by more than 10 % and a share needs the f0 of every sample. A latched operating
point, with both biases near zero, is still rejected. With the 10 % check, 4 of the first 19 samples
of group all gave no f0.

A check run of the study's first step (two samples at tt, schematic) on the circuits of commit 8ef9338
found no operating point, without mismatch either: ngspice stopped the .ac of the plain deck with a
timestep too small at node ibias. The study therefore does not run on the current circuits until its
deck starts from a start-up as the open_loop bench does, and the table above stays that of the older
core.

Before the groups, the switch was checked with mm_ok=0 on every device. All five samples (seeds 1 to
5) gave the same figures, f0 = 1119.22 Hz (BP) and 1076.32 Hz (LP). The run with the kit's typical
libraries in place of its mismatch libraries gave 1119.31 Hz and 1076.56 Hz, 0.008 % and 0.022 %
higher. The two library sets are therefore not exactly equal with mm_ok=0. One difference that remains
is the rhigh model, whose mismatch library sets sw_mman=1. The cause was not traced further, since the
offset is the same on every sample and far below every share. The wire-load capacitors of the top
cell (circuits/gatlog.spice, which is not a leaf) keep their mismatch in every run; the check shows
that their effect is below the printed resolution of f0.

Two samples of group mirrors (31 and 32) were ended by a SIGTERM from outside the study a few seconds
after they started, so that group has 48 samples of f0 and 49 of the biases. They were not run again.

Groups that miss
----------------

In weak inversion a threshold offset gives a current error of sigma(dVT)/(n·UT), with n·UT = 31.5 mV
at 27 C (n = 1.22). The sigma of dVT is 3.9 mV·um/sqrt(WL) for the nMOS and 2.2 mV·um/sqrt(WL) for the
pMOS, so a share falls as 1/sqrt(area), and a group that misses its budget by a factor k needs k² times
its area.

The pairs give 0.85 to 0.87 %, about the 0.88 % of a single 40u/5u device (0.28 mV). Reaching 0.25 %
needs 12 times the area, about 2300 um² for each pair device in place of 200 um². Their gate
capacitance on the state nodes grows by the same factor and must then be matched on the replica node.

The mirrors give 1.15 %, about the 1.4 % of a single 3u/8u pMOS (0.45 mV). Reaching 0.25 % needs 21
times the area, about 500 um² for each of xmd and xmo in place of 24 um². The share of the cascodes
xmc and xmk within the group was not measured separately. The gate capacitance of xmd and xmo sits on
the mirror node, whose −Cm pole limits it, so larger mirrors need one of the other ways for the
positive terms in gatlog architecture, section Core (terms that need no mirror, a mirror diode node at
low impedance, or a −Cm copied into the replica).

The tuning copies alone give 1.47 %, above the 1 % that the whole iptat-to-Itun chain may take, and
the DAC and its reference (group reference) were not run. The formula puts the largest part in the
nMOS copy xtp1 to xtp3 that feeds the pMOS master: 90 um² in all, about 1.3 % (0.41 mV), against
0.4 % for each 300 um² pMOS copy and 0.33 % for the 1440 um² master xtm1 to xtm3. This split is
computed, not measured. Four times the area of xtp1 to xtp3 (about 360 um²) would bring that part near
0.65 %, and the master grows with it to keep the 16:1 ratio. Whether the chain then meets 1 % depends
on the reference group.

The followers, the constant term and the source drivers stay below 0.1 % and meet their budgets.

With every group on, f0 spreads by 2.14 % before trim. The pairs, the mirrors and the tuning copies
give 2.05 % as a root sum of squares, and the followers, the constant term and the drivers add almost
nothing. The remaining 0.6 % (root sum of squares) lies in the groups not run: the cascodes, the DAC
and its reference, the input side and the devices in no group (the other bias lines, the cascode bias
of the core, the precharge switches, the target, the replica and the comparator). The trim removes
the share of the tuning chain at the trim temperature, and the core-loop groups stay.
