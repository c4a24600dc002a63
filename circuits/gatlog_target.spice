* gatlog target: weak-inversion pair at current-density ratio 64, 8 in size and 8 in current
.subckt gatlog_target vdd vss trim_en vbnl vlohi vhi

* own reference, off with trim_en low: the gates of 270 units on the DAC line would leak into it once
* their sources are switched off, and the DAC current moved 8 % between trim and filtering
xsw vtref trim_en tn vss sg13_lv_nmos w=1u l=0.5u
xtn tn vbnl vss vss sg13_lv_nmos w=4u l=8u ; one vbnl unit
xtref vtref vtref vdd vdd sg13_lv_pmos w=270u l=10u ng=90 ; 90 units of 3u/10u, about 0.7 nA each
xoff vtref trim_en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ; parks the line at vdd when off

* currents: 30 units into the low side, 240 into the high side
xilo vlohi vtref vdd vdd sg13_lv_pmos w=90u l=10u ng=30 ; about 20 nA, resets Crep well within half a period
xihi vhih vtref vdd vdd sg13_lv_pmos w=720u l=10u ng=240

* pair on the core geometry, sources on one node at about the core source level
xmlo vlohi vlo st vss sg13_lv_nmos w=2560u l=5u ng=512 ; 64 core devices, so the geometric-mean density is the core's
xmhi vhih vhi st vss sg13_lv_nmos w=320u l=5u ng=64 ; 8 core devices, its drain lifted by a follower like the low side:
* as a plain diode it sat at 23 mV (0.8 UT) at the fast corner, which bent the target difference
xst st st vss vss sg13_lv_nmos w=1u l=10u ; holds st near the core source level

* follower of the low side, matched to the core state followers
xfa vdd vlohi fa vss sg13_lv_nmos w=3u l=10u
xfb fa vlohi fb vss sg13_lv_nmos w=3u l=10u
xfc fb vlohi fc vss sg13_lv_nmos w=3u l=10u
xfd fc vlohi fd vss sg13_lv_nmos w=3u l=10u
xfe fd vlohi fe vss sg13_lv_nmos w=3u l=10u
xff fe vlohi ff vss sg13_lv_nmos w=3u l=10u
xfg ff vlohi fg vss sg13_lv_nmos w=3u l=10u
xfh fg vlohi vlo vss sg13_lv_nmos w=3u l=10u
xfl vlo vbnl vss vss sg13_lv_nmos w=4u l=8u ; vbnl unit, the state follower current
* follower of the high side, the same as the low side's
xga vdd vhih ga vss sg13_lv_nmos w=3u l=10u
xgb ga vhih gb vss sg13_lv_nmos w=3u l=10u
xgc gb vhih gc vss sg13_lv_nmos w=3u l=10u
xgd gc vhih gd vss sg13_lv_nmos w=3u l=10u
xge gd vhih ge vss sg13_lv_nmos w=3u l=10u
xgf ge vhih gf vss sg13_lv_nmos w=3u l=10u
xgg gf vhih gg vss sg13_lv_nmos w=3u l=10u
xgh gg vhih vhi vss sg13_lv_nmos w=3u l=10u
xgl vhi vbnl vss vss sg13_lv_nmos w=4u l=8u
.ends gatlog_target
