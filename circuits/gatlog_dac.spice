* gatlog DAC: binary-weighted pMOS cells of 3u/10u on vbpd, 40 fixed units plus the code and a half cell
.subckt gatlog_dac vdd vss code5 code4 code3 code2 code1 code0 half vbpd iout

* fixed part, 40 units
xf iout vbpd vdd vdd sg13_lv_pmos w=120u l=10u ng=40 ; ratios by finger count only

* binary cells, each steered to iout or to vss so its drain never floats
xc5 c5 vbpd vdd vdd sg13_lv_pmos w=96u l=10u ng=32
xc4 c4 vbpd vdd vdd sg13_lv_pmos w=48u l=10u ng=16
xc3 c3 vbpd vdd vdd sg13_lv_pmos w=24u l=10u ng=8
xc2 c2 vbpd vdd vdd sg13_lv_pmos w=12u l=10u ng=4
xc1 c1 vbpd vdd vdd sg13_lv_pmos w=6u l=10u ng=2
xc0 c0 vbpd vdd vdd sg13_lv_pmos w=3u l=10u
xch ch0 vbpd vdd vdd sg13_lv_pmos w=3u l=10u ; half cell, two units in series
xch1 ch vbpd ch0 vdd sg13_lv_pmos w=3u l=10u

* local inverters
xi5p b5 code5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xi5n b5 code5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi4p b4 code4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xi4n b4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi3p b3 code3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xi3n b3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2p b2 code2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xi2n b2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi1p b1 code1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xi1n b1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi0p b0 code0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xi0n b0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xihp bh half vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xihn bh half vss vss sg13_lv_nmos w=0.5u l=0.13u

* steering pairs, pMOS, on with their gate low
xs5a iout b5 c5 vdd sg13_lv_pmos w=0.5u l=0.5u
xs5b vss code5 c5 vdd sg13_lv_pmos w=0.5u l=0.5u
xs4a iout b4 c4 vdd sg13_lv_pmos w=0.5u l=0.5u
xs4b vss code4 c4 vdd sg13_lv_pmos w=0.5u l=0.5u
xs3a iout b3 c3 vdd sg13_lv_pmos w=0.5u l=0.5u
xs3b vss code3 c3 vdd sg13_lv_pmos w=0.5u l=0.5u
xs2a iout b2 c2 vdd sg13_lv_pmos w=0.5u l=0.5u
xs2b vss code2 c2 vdd sg13_lv_pmos w=0.5u l=0.5u
xs1a iout b1 c1 vdd sg13_lv_pmos w=0.5u l=0.5u
xs1b vss code1 c1 vdd sg13_lv_pmos w=0.5u l=0.5u
xs0a iout b0 c0 vdd sg13_lv_pmos w=0.5u l=0.5u
xs0b vss code0 c0 vdd sg13_lv_pmos w=0.5u l=0.5u
xsha iout bh ch vdd sg13_lv_pmos w=0.5u l=0.5u
xshb vss half ch vdd sg13_lv_pmos w=0.5u l=0.5u
.ends gatlog_dac
