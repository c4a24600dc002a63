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
        --corner slow_cold_1v3,fast_hot_1v1,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j5

on the circuits of the commit that adds this page, with the core extracted from its drawn layout and
the other blocks from their schematics. The trim bench is the shortest bench that exercises every
block together (the bias, DAC, target, replica, comparator and trim logic only act in it), dc_table
holds the drain voltages and the leakage, and the comparator bench is the comparator's own. The
fixed code of run C was 24 in these runs. They were not run again after the lead capacitor of node 2
and the longer dummy followers (f0 under mismatch, attempt 2) changed the core and the compressor.

==============  =======  ====  ========  ======  ====  =======  =======  =======  =========  =========
Crossing        Process  Vdd   Temp (C)  Pass.   Code  f0 (Hz)  BP (Hz)  LP (Hz)  Least VDS  Leak (pA)
==============  =======  ====  ========  ======  ====  =======  =======  =======  =========  =========
slow_cold_1v3   ss       1.3   0         wcs     40    975.9    1015.9   975.9    12.9 UT    2.1
fast_hot_1v1    ff       1.1   70        bcs     15    970.7    1016.1   970.7    5.10 UT    14.0
ss_bcs_cold     ss       1.1   0         bcs     27    1026.9   1026.9   982.9    12.9 UT    2.1
ss_bcs_hot      ss       1.1   70        bcs     26    952.6    1000.2   952.6    8.6 UT     4.4
ff_wcs_cold     ff       1.3   0         wcs     28    1025.1   1025.1   987.6    8.9 UT     12.1
ff_wcs_hot      ff       1.3   70        wcs     27    972.2    1014.0   972.2    5.17 UT    17.8
==============  =======  ====  ========  ======  ====  =======  =======  =======  =========  =========

f0 is the worse of the band-pass peak (BP) and the low-pass -90 degree point (LP), the figure of row
f0. Least VDS is the least drain voltage of the exponential devices in thermal voltages (row
exponential_saturation asks 5), and Leak is the largest leakage into a node that carries Itun (row
leakage asks 20 pA). The largest line leakage was 0.19 % (ff_wcs_hot, low target leg), against the
1 % of row line_leakage. The comparator's offset without mismatch stayed within 0.15 mV and its
delay within 50 us at every crossing, and every trim froze after 14.489 cycles.

Every figure meets its row at every crossing. The narrowest are f0 at ss with bcs passives and
70 C (952.6 Hz, 2.6 Hz inside the window) and the drain voltage of the low target leg at ff, 70 C and
1.1 V (5.10 UT). Both come from the split between the band-pass peak and the low-pass -90 degree
point (Design review, finding 2), which is 4 to 5 % at every crossing, and from the follower shift
at the fast corner, which sets the low target leg's drain.

Earlier runs of the same crossings, made while the bias block was being changed for Dynamic range,
attempt 2, stopped in run A with a timestep too small at node ibias (ss_bcs_cold) and once in run C
on a latched operating point. The runs above, on the circuits as committed, did not.
