* gatlog target: weak-inversion pair at current-density ratio 64, 8 in size and 8 in current
.subckt gatlog_target vdd vss trim_en vbnl vlohi vlo vhi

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
