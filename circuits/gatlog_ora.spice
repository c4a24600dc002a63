* gatlog ORA: common-gate current input, mirror to a Miller stage, output drives the compressor gate
.subckt gatlog_ora vdd vss in vin vbp vbnl vcg

* input stage, 0.4 uA
xncg x vcg in vss sg13_lv_nmos w=20u l=2u ng=4 ; W/L 10, weak inversion, 1/gm about 80 kOhm
xpx x x vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ; weak inversion keeps x high for the input device
xpy y x vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ; mirrors the input current onto y
xpyr zg vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=2 ; two vbp units, so the compressor sees five vbp units in all
xnzg zg zg yr vss sg13_lv_nmos w=20u l=4u ng=4 ; gate line of xrz, one weak-inversion VGS above yr
xnyr yr yr vss vss sg13_lv_nmos w=10u l=2u ; density of xn2, so yr sits at the DC level of y
xny y yr vss vss sg13_lv_nmos w=10u l=2u ; 0.4 uA

* Miller stage, 0.4 uA
xn2 vin y vss vss sg13_lv_nmos w=10u l=2u ; gain stage
xp21 vin vbp vdd vdd sg13_lv_pmos w=4u l=4u ; two vbp units
xp22 vin vbp vdd vdd sg13_lv_pmos w=4u l=4u
xcc1 vin yz cap_cmim w=75u l=75u ; 8.4 pF
xcc2 vin yz cap_cmim w=75u l=75u ; 8.4 pF, loop crossover below 1 MHz at 2 uA input

* Miller zero resistor: a weak-inversion channel at zero VDS conducts its forward current over UT, which
* follows the gm of xn2 over every corner; rhigh moves by a factor of two between slow and fast and
* left the zero either far below crossover or in the right half-plane
xrz y zg yz vss sg13_lv_nmos w=11u l=4u ng=2 ; about 1.2 to 1.5 over gm of xn2, zero near the output pole
.ends gatlog_ora
