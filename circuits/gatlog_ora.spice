* gatlog ORA: common-gate current input, mirror to a Miller stage, output drives the compressor gate
.subckt gatlog_ora vdd vss in vin vbp vbnl vcg

* input stage, 0.4 uA
xncg x vcg in vss sg13_lv_nmos w=20u l=2u ng=4 ; W/L 10, weak inversion, 1/gm about 80 kOhm
xpx x x vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ; weak inversion keeps x high for the input device
xpy y x vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ; mirrors the input current onto y
xpyr yr vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=2 ; two vbp units, so the compressor sees five vbp units in all
xnyr yr yr vss vss sg13_lv_nmos w=8u l=4u ng=2
xny y yr vss vss sg13_lv_nmos w=8u l=4u ng=2 ; 0.4 uA, drain near the diode's level

* Miller stage, 0.4 uA
xn2 vin y vss vss sg13_lv_nmos w=10u l=2u ; gain stage
xp21 vin vbp vdd vdd sg13_lv_pmos w=4u l=4u ; two vbp units
xp22 vin vbp vdd vdd sg13_lv_pmos w=4u l=4u
xcc1 vin yz cap_cmim w=75u l=75u ; 8.4 pF
xcc2 vin yz cap_cmim w=75u l=75u ; 8.4 pF, loop crossover below 500 kHz at 2 uA input
xrz y yz vss rhigh w=0.5u l=55u ; about 150 kOhm, moves the Miller zero into the left half-plane near 60 kHz
.ends gatlog_ora
