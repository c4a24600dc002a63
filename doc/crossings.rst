Crossings of the ranges
=======================

The three corners of the specification pair the slow process with the low supply and cold, and the
fast process with the high supply and hot, with the passives moving the same way. The runs below
take the crossings of those ranges once, outside CI: slow and cold at 1.3 V, fast and hot at 1.1 V,
and the passives against the transistors (bcs passives with the ss process and wcs passives with the
ff process) at both ends of temperature. The ibias and iptat scale follows the process (0.9 with ss,
1.1 with ff).

The corners are defined in signoff/crossings.toml, which includes signoff/gatlog.toml and adds six
[[corner]] tables; CI only checks that it still reads, and `make crossings` repeats the runs. The runs were

    signoff sim signoff/crossings.toml trim dc_table comparator \
        --corner slow_cold_1v3,fast_hot_1v1,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 8

(`make crossings CORES=8`) on commit df76d7e, with the core extracted from its drawn layout and the
other blocks from their schematics. These are the circuits of commit ea68876, with the lead capacitor
of node 2 and the longer dummy followers (f0 under mismatch, attempt 2), and the trim bench of
df76d7e, whose run A has no input buffers on clk and rst_n (Design failures, CI run time). The trim
bench is the shortest bench that exercises every block together (the bias, DAC, target, replica,
comparator and trim logic only act in it), dc_table holds the drain voltages and the leakage, and the
comparator bench is the comparator's own. The fixed code of run C was 25 in these runs.

==============  =======  ====  ========  ======  ====  =======  =======  =======  =========  =========
Crossing        Process  Vdd   Temp (C)  Pass.   Code  f0 (Hz)  BP (Hz)  LP (Hz)  Least VDS  Leak (pA)
==============  =======  ====  ========  ======  ====  =======  =======  =======  =========  =========
slow_cold_1v3   ss       1.3   0         wcs     38    1003.9   1000.0   1003.9   12.96 UT   2.1
fast_hot_1v1    ff       1.1   70        bcs     14    1005.2   1005.2   1000.0   5.10 UT    14.0
ss_bcs_cold     ss       1.1   0         bcs     25    1004.1   1004.1   1003.5   12.93 UT   2.1
ss_bcs_hot      ss       1.1   70        bcs     24    971.0    978.9    971.0    8.63 UT    4.4
ff_wcs_cold     ff       1.3   0         wcs     26    1010.4   1003.1   1010.4   8.93 UT    12.1
ff_wcs_hot      ff       1.3   70        wcs     25    992.7    992.8    992.7    5.15 UT    17.8
==============  =======  ====  ========  ======  ====  =======  =======  =======  =========  =========

f0 is the worse of the band-pass peak (BP) and the low-pass -90 degree point (LP), the figure of row
f0. Least VDS is the least drain voltage of the exponential devices in thermal voltages (row
exponential_saturation asks 5), and Leak is the largest leakage into a node that carries Itun (row
leakage asks 20 pA). The largest line leakage was 0.19 % (ff_wcs_hot), against the 1 % of row
line_leakage. The comparator's offset without mismatch stayed within 0.15 mV and its delay within
51 us at every crossing, every trim froze after 14.489 cycles, and the supply current during and
after the trim lay between 7.64 and 10.18 uA.

Every figure meets its row at every crossing. The narrowest are f0 at ss with bcs passives and
70 C (971.0 Hz, 21 Hz inside the window) and the drain voltage at ff, 70 C and 1.1 V (5.10 UT),
which the follower shift at the fast corner sets. The split between the band-pass peak and the
low-pass -90 degree point is now at most 0.8 % (ss_bcs_hot), where it was 4 to 5 % at every
crossing before the lead capacitor (Design review, finding 2).

The crossings were first run on the circuits before that change, with code 24 as the fixed code.
Every figure met its row there too, the narrowest being f0 at ss_bcs_hot (952.6 Hz) and the drain
voltage at fast_hot_1v1 (5.10 UT). Earlier runs still, made while the bias block was being changed
for Dynamic range, attempt 2, stopped in run A with a timestep too small at node ibias
(ss_bcs_cold) and once in run C on a latched operating point.
