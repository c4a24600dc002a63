* leaf cell for the mismatch-share tests: a local subcircuit, a continued line and inline comments
.subckt leaf vdd vss a b
xpair a g s vss sg13_lv_nmos w=4u l=4u ; pair device
xload b g vdd vdd sg13_lv_pmos
+ w=3u l=8u $ continued
xcap a vss cap_cmim w=7u l=7u
xf1 vdd a b unit
xf2 vdd b a unit
.ends leaf

.subckt unit vdd in out
xa out in vdd vdd sg13_lv_pmos w=3u l=10u
.ends unit
