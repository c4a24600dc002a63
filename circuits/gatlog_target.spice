* gatlog target: weak-inversion pair at current-density ratio 64, 8 in size and 8 in current
.subckt gatlog_target vdd vss trim_en vbnl vlohi vlo vhi

* own reference, off with trim_en low: the gates of 270 units on the DAC line would leak into it once
* their sources are switched off, and the DAC current moved 8 % between trim and filtering
xsw vtref trim_en tn vss sg13_lv_nmos w=1u l=0.5u
xtn tn vbnl vss vss sg13_lv_nmos w=4u l=8u ; one vbnl unit
xtref vtref vtref vdd vdd sg13_lv_pmos w=270u l=10u ng=90 ; 90 units of 3u/10u, about 0.7 nA each
xoff vtref trim_en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ; parks the line at vdd when off

* cascode gate: two units into a long pMOS diode, which holds the units' drains about 7.5 UT below vdd
xvu vn vtref vdd vdd sg13_lv_pmos w=6u l=10u ng=2
xvn vn vn vss vss sg13_lv_nmos w=0.5u l=20u ; long, so that vn keeps a few UT at the fast corner
xvm vcas vn vss vss sg13_lv_nmos w=0.5u l=20u
xvd vcas vcas vdd vdd sg13_lv_pmos w=0.15u l=60u ; 1/200 of a cascode unit's density; one device, because the
* floating middle nodes of a six-part stack stopped the slow-corner start-up with a timestep too small
xvoff vcas trim_en vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* currents: 30 units into the low side, 240 into the high side, each under a cascode of 0.25u/0.5u a unit
* The cascodes keep the wide units' drains near vdd. With the legs on the units' drains, their
* gate-edge junctions and gate overlaps leaked 1 % of the leg current at the fast corner.
xilo ulo vtref vdd vdd sg13_lv_pmos w=90u l=10u ng=30 ; about 20 nA, resets Crep well within half a period
xklo vlohi vcas ulo vdd sg13_lv_pmos w=7.5u l=0.5u ng=30
xihi uhi vtref vdd vdd sg13_lv_pmos w=720u l=10u ng=240
xkhi vhih vcas uhi vdd sg13_lv_pmos w=60u l=0.5u ng=240 ; in triode at the slow corner, where vhih sits 0.19 V below vdd, with the units still at 7 UT

* pair on the core geometry, sources on one node at about the core source level
xmlo vlohi vlo st vss sg13_lv_nmos w=320u l=5u ng=64 ; eight core devices, 1600 um2: with the high side 0.29 mV sigma
xmhi vhih vhi st vss sg13_lv_nmos w=40u l=5u ng=8 ; one core device, IC 0.03 at 160 nA; its drain lifted by a follower:
* as a plain diode it sat at 23 mV (0.8 UT) at the fast corner, which bent the target difference
xst st st vss vss sg13_lv_nmos w=1u l=10u ; holds st near the core source level

* follower of the high side; the low side's is matched to the replica follower in the core
xga vdd vhih ga vss sg13_lv_nmos w=3u l=10u
xgb ga vhih gb vss sg13_lv_nmos w=3u l=10u
xgc gb vhih gc vss sg13_lv_nmos w=3u l=10u
xgd gc vhih gd vss sg13_lv_nmos w=3u l=10u
xge gd vhih ge vss sg13_lv_nmos w=3u l=10u
xgf ge vhih gf vss sg13_lv_nmos w=3u l=10u
xgg gf vhih gg vss sg13_lv_nmos w=3u l=10u
xgh gg vhih vhi vss sg13_lv_nmos w=3u l=10u
xgl vhi vbnl vss vss sg13_lv_nmos w=4u l=8u

* low leg compensation
xclo vlohi vss cap_cmim w=36u l=36u ; 2 pF keeps vlohi the dominant pole of the lifted diode while the reset switch is open
.ends gatlog_target
