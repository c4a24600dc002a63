f0 under mismatch, attempt 2
============================

This is the second of three recorded attempts on row f0_mismatch. It removed the split between
the band-pass peak and the low-pass -90 degree point, which had taken about 4 % of the ±5 % window,
and lifted the dummy's cascode out of triode at the fast corner.

What was built
--------------

=========================  ===========================================  ======================================
Device                     Change                                       Reason
=========================  ===========================================  ======================================
core xcff                  new, cap_cmim 60u x 13u (1.2 pF), v1f to v2  leads the V1 term of node 2
core xc2a, xc2b            57.7u to 50.94u wide                         node 2 keeps 10 pF with xcff
core xcra, xcrb            60.1u to 58.5u wide                          centres f0 after trim at tt
compressor xfa, xfb        10u/20u to 2.5u/80u                          vdumh 0.62 V at fast, was 0.38 V
=========================  ===========================================  ======================================

The low-pass figure is a phase, and the V1 term reaches node 2 late through the state follower and
the g2 mirror. The band-pass figure is the peak of a magnitude, which that delay hardly moves. A
capacitor from the follower output into v2 adds a current that leads V1 by 90 degrees. The
delay and the lead both scale with f0, so a single value serves every corner. In a schematic .ac
run at tt and 70 C the split fell from 3.5 % to 0.4 % with 0.86 pF, and the extracted core needed
1.2 pF for the same.

At the fast corner the dummy's follower xfa had a VGS of only 0.14 V, so vdumh sat 34 mV above the
dummy's drain and the cascode xkd was in triode. The dummy then ran with a drain 20 mV below the
expanders' and carried 2 % less at the same gate voltage. The longer follower lifts vdumh to 0.62 V
at fast and 0.75 V at slow, where the pMOS units above it keep 0.35 V. These voltages are from the
dc_table operating points of the schematic, read by a probe deck outside CI.

Figures
-------

``signoff sim signoff/gatlog.toml trim --corner C --samples 6 -j 2`` for C in tt, slow and fast, in a
clone of commit b10b679 with the changes above. The core is the extracted layout, and samples 1 to 6
draw the same offsets as in CI.

=================  =================  =================  ===================================
Corner             nominal, BP / LP   samples (f0)       samples stopped at the bias check
=================  =================  =================  ===================================
tt                 997.8 / 998.6 Hz   969.4 to 1033.9    none
slow               998.7 / 1001.9 Hz  976.9 to 1034.2    sample 3 (low-pass 0.804 uA)
fast               998.1 / 993.8 Hz   976.4 to 1034.1    none
=================  =================  =================  ===================================

Before this attempt, in the clean-clone CI run of commit a76dc25, five of eighteen samples stopped at
the bias check and the rest lay at 953 to 1050.5 Hz. Now 17 of 18 reach an f0, and every one of them
lies inside 950 to 1050 Hz. The low-pass bias of slow sample 3 is 10.7 % under its 0.9 uA, and at the
fast corner the low-pass biases of the samples sit up to 9.4 % high, because the vbp units there carry
3.4 % more than their share and the core's own offsets add about as much.

Outcome
-------

Kept. Row f0_mismatch still fails by slow sample 3. The whole ``bash .ci/run`` in a fresh clone of
commit ea68876, which holds this attempt, gave the same figures for every sample.
