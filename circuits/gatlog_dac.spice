* gatlog DAC: binary-weighted pMOS cells of 3u/25u on vbpd, 40 fixed units plus the code and a half cell
.subckt gatlog_dac vdd vss code5 code4 code3 code2 code1 code0 half vbpd iout

* cascode gate: two units into a long pMOS diode, which holds the units' drains about 7.5 UT below vdd
xvu vn vbpd vdd vdd sg13_lv_pmos w=6u l=25u ng=2
xvn vn vn vss vss sg13_lv_nmos w=0.5u l=20u ; long, so that vn keeps a few UT at the fast corner
xvm vcas vn vss vss sg13_lv_nmos w=0.5u l=20u
xvd vcas vcas vdd vdd sg13_lv_pmos w=0.15u l=60u ; 1/200 of a cascode unit's density; one device, because the
* floating middle nodes of a six-part stack stopped the slow-corner start-up with a timestep too small

* fixed part, 40 units
* Every cell has its own cascode of 0.25u/0.5u a unit, so all unit drains sit at one level near vdd
* whichever way the cell is steered. With idac on the units' drains, their gate-edge junctions and
* gate overlaps leaked 1.5 % of idac at the fast corner.
xf uf vbpd vdd vdd sg13_lv_pmos w=120u l=25u ng=40 ; ratios by finger count only; 25u long so that the vbpd diode
* keeps 5 UT at the fast corner, where a 10u unit sat at 4 UT and f0 drifted 1 % more from 0 to 70 C
xkf iout vcas uf vdd sg13_lv_pmos w=10u l=0.5u ng=40

* binary cells, each steered to iout or to vss so its drain never floats
xc5 u5 vbpd vdd vdd sg13_lv_pmos w=96u l=25u ng=32
xk5 c5 vcas u5 vdd sg13_lv_pmos w=8u l=0.5u ng=32
xc4 u4 vbpd vdd vdd sg13_lv_pmos w=48u l=25u ng=16
xk4 c4 vcas u4 vdd sg13_lv_pmos w=4u l=0.5u ng=16
xc3 u3 vbpd vdd vdd sg13_lv_pmos w=24u l=25u ng=8
xk3 c3 vcas u3 vdd sg13_lv_pmos w=2u l=0.5u ng=8
xc2 u2 vbpd vdd vdd sg13_lv_pmos w=12u l=25u ng=4
xk2 c2 vcas u2 vdd sg13_lv_pmos w=1u l=0.5u ng=4
xc1 u1 vbpd vdd vdd sg13_lv_pmos w=6u l=25u ng=2
xk1 c1 vcas u1 vdd sg13_lv_pmos w=0.5u l=0.5u ng=2
xc0 u0 vbpd vdd vdd sg13_lv_pmos w=3u l=25u
xk0 c0 vcas u0 vdd sg13_lv_pmos w=0.25u l=0.5u
xch uh0 vbpd vdd vdd sg13_lv_pmos w=3u l=25u ; half cell, two units in series
xch1 uh vbpd uh0 vdd sg13_lv_pmos w=3u l=25u
xkh ch vcas uh vdd sg13_lv_pmos w=0.25u l=1u ; half a cascode unit's density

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
