* gatlog compressor: weak-inversion nMOS at 1 uA, its dummy, and the precharge level
.subckt gatlog_compressor vdd vss in vin vdum vpre vlg vbp vbnl

* class-A bias: 0.6 uA here, the ORA input stage adds 0.4 uA
xpa1 in vbp vdd vdd sg13_lv_pmos w=4u l=4u ; three vbp units
xpa2 in vbp vdd vdd sg13_lv_pmos w=4u l=4u
xpa3 in vbp vdd vdd sg13_lv_pmos w=4u l=4u

* compressor, IC 0.09 at 2 uA
xm1 in vin vlg vss sg13_lv_nmos w=80u l=2.5u ng=20 ; W/L 32 keeps 2 uA in weak inversion, 4u fingers

* dummy compressor, Idum = 1 uA
xpd1 vdum vbp vdd vdd sg13_lv_pmos w=4u l=4u ; five vbp units
xpd2 vdum vbp vdd vdd sg13_lv_pmos w=4u l=4u
xpd3 vdum vbp vdd vdd sg13_lv_pmos w=4u l=4u
xpd4 vdum vbp vdd vdd sg13_lv_pmos w=4u l=4u
xpd5 vdum vbp vdd vdd sg13_lv_pmos w=4u l=4u
xmd vdum vdum vlg vss sg13_lv_nmos w=80u l=2.5u ng=20 ; matches xm1

* precharge level: a 1/20 dummy with a twin of the core state follower on top
xnq pq vbnl vss vss sg13_lv_nmos w=4u l=8u ; 50 nA
xpq pq pq vdd vdd sg13_lv_pmos w=4u l=4u
xpp vpre pq vdd vdd sg13_lv_pmos w=4u l=4u ; 50 nA, the state follower current
xtw0 vpre vpre tw1 vss sg13_lv_nmos w=3u l=10u ; twin of the core state follower, 3u x 80u at 50 nA
xtw1 tw1 vpre tw2 vss sg13_lv_nmos w=3u l=10u
xtw2 tw2 vpre tw3 vss sg13_lv_nmos w=3u l=10u
xtw3 tw3 vpre tw4 vss sg13_lv_nmos w=3u l=10u
xtw4 tw4 vpre tw5 vss sg13_lv_nmos w=3u l=10u
xtw5 tw5 vpre tw6 vss sg13_lv_nmos w=3u l=10u
xtw6 tw6 vpre tw7 vss sg13_lv_nmos w=3u l=10u
xtw7 tw7 vpre vds vss sg13_lv_nmos w=3u l=10u
xms vds vds vlg vss sg13_lv_nmos w=4u l=2.5u ; one finger of xmd at 50 nA, same density
.ends gatlog_compressor
