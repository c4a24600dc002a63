* gatlog comparator: pMOS-input two-stage comparator with enable, output held low when disabled
.subckt gatlog_comparator vdd vss inp inn en ibias out

* enable
xenablep enable_n en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; only charges the header gate
xenablen1 enable_n en enable1 vss sg13_lv_nmos w=0.15u l=0.13u ; short and stacked three high: the least off current of the lv nmos
xenablen2 enable1 en enable2 vss sg13_lv_nmos w=0.15u l=0.13u
xenablen3 enable2 en vss vss sg13_lv_nmos w=0.15u l=0.13u
xheader rail enable_n vdd vdd sg13_lv_pmos w=3u l=3u ; a few mV at 0.3 uA, under 0.1 nA off at ff

* bias
xdiode ibias ibias rail vdd sg13_lv_pmos w=10u l=4u m=2 ; same as the tail for 1:1; weak inversion keeps the tail saturated near 4 UT

* input pair
xtail common ibias rail vdd sg13_lv_pmos w=10u l=4u m=2 ; 100 nA; wide so its saturation voltage stays near 4 UT
xinp first inp common common sg13_lv_pmos w=60u l=2u ng=6 ; 120 um2 for 0.2 mV sigma; wide for a low vsg at 0.75 V common mode
xinn mirror inn common common sg13_lv_pmos w=60u l=2u ng=6 ; matches xinp

* load mirror, self-cascoded: the wider top device holds the long bottom stack in saturation
xmirrortop mirror mirror mirror0 vss sg13_lv_nmos w=5u l=10u ; w/l 15 times the stack's and the same length: about 4 UT across the stack at every corner, the rest across the top
xmirror1 mirror0 mirror mirror1 vss sg13_lv_nmos w=3u l=10u ; nine in series: 270 um2 at low gm/id keeps its offset share small
xmirror2 mirror1 mirror mirror2 vss sg13_lv_nmos w=3u l=10u
xmirror3 mirror2 mirror mirror3 vss sg13_lv_nmos w=3u l=10u
xmirror4 mirror3 mirror mirror4 vss sg13_lv_nmos w=3u l=10u
xmirror5 mirror4 mirror mirror5 vss sg13_lv_nmos w=3u l=10u
xmirror6 mirror5 mirror mirror6 vss sg13_lv_nmos w=3u l=10u
xmirror7 mirror6 mirror mirror7 vss sg13_lv_nmos w=3u l=10u
xmirror8 mirror7 mirror mirror8 vss sg13_lv_nmos w=3u l=10u
xmirror9 mirror8 mirror vss vss sg13_lv_nmos w=3u l=10u
xloadtop first mirror load0 vss sg13_lv_nmos w=5u l=10u ; matches xmirrortop
xload1 load0 mirror load1 vss sg13_lv_nmos w=3u l=10u ; matches the diode stack
xload2 load1 mirror load2 vss sg13_lv_nmos w=3u l=10u
xload3 load2 mirror load3 vss sg13_lv_nmos w=3u l=10u
xload4 load3 mirror load4 vss sg13_lv_nmos w=3u l=10u
xload5 load4 mirror load5 vss sg13_lv_nmos w=3u l=10u
xload6 load5 mirror load6 vss sg13_lv_nmos w=3u l=10u
xload7 load6 mirror load7 vss sg13_lv_nmos w=3u l=10u
xload8 load7 mirror load8 vss sg13_lv_nmos w=3u l=10u
xload9 load8 mirror vss vss sg13_lv_nmos w=3u l=10u

* second stage
xgain second first vss vss sg13_lv_nmos w=0.15u l=10u ; long and narrow: above the mirror's current density, so the first stage trips just above the mirror level; little load
xsource second ibias rail vdd sg13_lv_pmos w=2u l=0.4u ; about 60 nA from a fifth of the unit's drain overlap, so the output swing barely kicks the bias line

* output, forced low when disabled
xnandp1 gated second vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; small logic, little load on the second stage
xnandp2 gated en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnandn1 gated second nand_stack vss sg13_lv_nmos w=0.15u l=0.13u ; short and narrow: least off current
xnandn2 nand_stack en vss vss sg13_lv_nmos w=0.15u l=0.13u
xoutp out gated vdd vdd sg13_lv_pmos w=0.3u l=1u ; long and narrow: it is the off device while disabled
xoutn out gated vss vss sg13_lv_nmos w=0.3u l=0.13u ; drives one buffer input
.ends gatlog_comparator
