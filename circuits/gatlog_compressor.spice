* gatlog compressor: weak-inversion nMOS at 1 uA, its dummy, and the precharge level
.subckt gatlog_compressor vdd vss in vin vdum vpre vlg vbp vbnl vcg

* class-A bias: 0.6 uA here, the ORA input stage adds 0.4 uA
xpa1 in vbp vdd vdd sg13_lv_pmos w=4u l=4u ; three vbp units
xpa2 in vbp vdd vdd sg13_lv_pmos w=4u l=4u
xpa3 in vbp vdd vdd sg13_lv_pmos w=4u l=4u

* compressor, IC 0.09 at 2 uA
xm1 in vin vlg vss sg13_lv_nmos w=80u l=2.5u ng=20 ; W/L 32 keeps 2 uA in weak inversion, 4u fingers

* dummy compressor, Idum = 1 uA, its drain on the common level by a cascode and its gate one follower
* below the cascode's drain
xpd1 vdumh vbp vdd vdd sg13_lv_pmos w=4u l=4u ; five vbp units
xpd2 vdumh vbp vdd vdd sg13_lv_pmos w=4u l=4u
xpd3 vdumh vbp vdd vdd sg13_lv_pmos w=4u l=4u
xpd4 vdumh vbp vdd vdd sg13_lv_pmos w=4u l=4u
xpd5 vdumh vbp vdd vdd sg13_lv_pmos w=4u l=4u
xkd vdumh vcg dd vss sg13_lv_nmos w=50u l=2u ng=10 ; holds dd at the compressor drain level
xmd dd vdg vlg vss sg13_lv_nmos w=80u l=2.5u ng=20 ; matches xm1

* two matched followers: one drives only the dummy's own gate, so that the diode loop sees one small
* gate, and the other drives the core's vdum gates outside the loop
xfa vdd vdumh vdg vss sg13_lv_nmos w=2.5u l=80u ; 200 um2 each; W/L 1/32 lifts vdumh, where 10u/20u left xkd 34 mV at the fast corner
xla vdg vbnl vss vss sg13_lv_nmos w=16u l=8u ng=4 ; four vbnl units, 0.2 uA
xfb vdd vdumh vdum vss sg13_lv_nmos w=2.5u l=80u
xlb vdum vbnl vss vss sg13_lv_nmos w=16u l=8u ng=4
xcf vdumh vdg cap_cmim w=36u l=36u ; 2 pF across follower A: the loop gain keeps one pole up to crossover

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
