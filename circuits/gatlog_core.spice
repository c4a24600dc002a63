* gatlog core: gate-driven state-space biquad, Q = 1, with its tuning copies and the replica capacitor
.subckt gatlog_core vdd vss vin vdum vpre precharge v1f v2f idac rampsw ramp rampf vlohi vlo vbnl

* state capacitors, 10 pF each as two 5 pF plates
xc1a v1 vss cap_cmim w=57.7u l=57.7u
xc1b v1 vss cap_cmim w=57.7u l=57.7u
xc2a v2 vss cap_cmim w=50.94u l=57.7u ; narrower by half of xcff, so that node 2 keeps 10 pF
xc2b v2 vss cap_cmim w=50.94u l=57.7u

* lead into node 2: the follower and the g2 mirror delay the V1 term, which put the low-pass -90 degree
* point 4 % under the band-pass peak; 1.2 pF from v1f cancels most of that delay at every corner,
* because the delay and the lead both scale with f0
xcff v1f v2 cap_cmim w=60u l=13u

* down-shifting followers of the state nodes, the replica and the low target leg
xf1 vdd vss v1 v1f vcp vbnl gatlog_core_follower
xf2 vdd vss v2 v2f vcp vbnl gatlog_core_follower
xfr vdd vss ramp rampf vcp vbnl gatlog_core_level_follower
xfl vdd vss vlohi vlo vcp vbnl gatlog_core_level_follower

* node 1 pairs: +Vin +Vdum -V2, reference V1, all on s1
xr1 r1 v1f s1 vss sg13_lv_nmos w=40u l=5u ng=8 ; 200 um2, IC 0.05 at rest
xp1a p1a vin s1 vss sg13_lv_nmos w=40u l=5u ng=8
xp1b p1b vdum s1 vss sg13_lv_nmos w=40u l=5u ng=8
xn1 n1 v2f s1 vss sg13_lv_nmos w=40u l=5u ng=8
* cascodes gated by the state node: every drain of a group tracks s1, so DIBL scales the group as a whole
xkr1 d1 v1 r1 vss sg13_lv_nmos w=6u l=3u ng=2 ; W/L 2: 5 UT left for the pair at the fast corner, and 6u of gate-drain overlap tunnels little
xkp1a g1 v1 p1a vss sg13_lv_nmos w=6u l=6u ng=2 ; W/L 1: saturated, it drops what the triode cascodes of r1 and n1 drop at the fast corner
xkp1b g1 v1 p1b vss sg13_lv_nmos w=6u l=6u ng=2
xqp1a g1 vdum p1a vss sg13_lv_nmos w=3u l=3u ng=1 ; rescue: off in operation, keeps the positive path alive if v1 collapses;
* its gate-drain overlap tunnels from g1 into vdum, so it is narrow
xqp1b g1 vdum p1b vss sg13_lv_nmos w=3u l=3u ng=1
xkn1 v1 v1 n1 vss sg13_lv_nmos w=6u l=3u ng=2 ; drains into its own node

* node 2 pairs: +V1 -Vdum, reference V2, all on s2
xr2 r2 v2f s2 vss sg13_lv_nmos w=40u l=5u ng=8
xp2 p2 v1f s2 vss sg13_lv_nmos w=40u l=5u ng=8
xn2 n2 vdum s2 vss sg13_lv_nmos w=40u l=5u ng=8
xkr2 d2 v2 r2 vss sg13_lv_nmos w=6u l=3u ng=2
xkp2 g2 v2 p2 vss sg13_lv_nmos w=6u l=6u ng=2
xqp2 g2 vdum p2 vss sg13_lv_nmos w=3u l=3u ng=1 ; rescue, as on node 1
xkn2 v2 v2 n2 vss sg13_lv_nmos w=6u l=3u ng=2

* positive terms, cascoded pMOS mirrors into the nodes
xmd1 m1 g1 vdd vdd sg13_lv_pmos w=3u l=8u ; 24 um2, keeps the mirror node below 3 % of C
xmc1 g1 vcp m1 vdd sg13_lv_pmos w=3u l=3u
xmo1 o1 g1 vdd vdd sg13_lv_pmos w=3u l=8u
xmk1 v1 vcp o1 vdd sg13_lv_pmos w=3u l=3u
xmd2 m2 g2 vdd vdd sg13_lv_pmos w=3u l=8u
xmc2 g2 vcp m2 vdd sg13_lv_pmos w=3u l=3u
xmo2 o2 g2 vdd vdd sg13_lv_pmos w=3u l=8u
xmk2 v2 vcp o2 vdd sg13_lv_pmos w=3u l=3u

* source drivers: d rises when the reference starves and pulls s down
xfd1 vdd d1 e1 vss sg13_lv_nmos w=0.15u l=4u ; strong inversion puts d near the drain level of the node terms; at 250 nA a
* short follower gives that shift, and its 0.6 um2 of channel tunnels a few pA out of d at the fast corner
xle1 e1 vbnl vss vss sg13_lv_nmos w=20u l=8u ng=5 ; five vbnl units, 250 nA
xsd1 s1 e1 sa1 vss sg13_lv_nmos w=0.3u l=10u ; sinks the group current; 0.3u/30u needs about 0.3 V, which lifts d1
xsd1b sa1 e1 sb1 vss sg13_lv_nmos w=0.3u l=10u ; to the drain level of the other terms
xsd1c sb1 e1 sl1 vss sg13_lv_nmos w=0.3u l=10u
xsl1 sl1 vbnl vss vss sg13_lv_nmos w=12u l=8u ng=3 ; caps the group at three vbnl units, 60 times Itun: enough for a 0.05 uA trough, and a collapsed state recovers
xcd1 d1 vss cap_cmim w=7u l=7u ; 75 fF, dominant pole of the driver loop
xfd2 vdd d2 e2 vss sg13_lv_nmos w=0.15u l=4u
xle2 e2 vbnl vss vss sg13_lv_nmos w=20u l=8u ng=5
xsd2 s2 e2 sa2 vss sg13_lv_nmos w=0.3u l=10u
xsd2b sa2 e2 sb2 vss sg13_lv_nmos w=0.3u l=10u
xsd2c sb2 e2 sl2 vss sg13_lv_nmos w=0.3u l=10u
xsl2 sl2 vbnl vss vss sg13_lv_nmos w=12u l=8u ng=3
xcd2 d2 vss cap_cmim w=7u l=7u

* tuning: idac into the nMOS master under a cascode diode, 1/16 copies; the copy's cascode shares that
* diode's gate, so master and copy see one drain voltage
xtmk idac idac tmd vss sg13_lv_nmos w=192u l=3u ng=64 ; 16 times xktp
xtm1 tmd tmd tm1 vss sg13_hv_nmos w=48u l=10u ng=16 ; 16 fingers of the 3u copy; thick oxide, whose VGS keeps the
* diode saturated where a thin-oxide diode sat at 1.6 UT at the fast corner
xtm2 tm1 tmd tm2 vss sg13_hv_nmos w=48u l=10u ng=16
xtm3 tm2 tmd vss vss sg13_hv_nmos w=48u l=10u ng=16
xts1 ks kd ts1 vss sg13_lv_nmos w=1u l=10u ; constant -1 term of node 1, a 1:1 copy of a pMOS tuning copy; 1u/60u
xts2 ts1 kd ts2 vss sg13_lv_nmos w=1u l=10u
xts3 ts2 kd ts3 vss sg13_lv_nmos w=1u l=10u
xts4 ts3 kd ts4 vss sg13_lv_nmos w=1u l=10u
xts5 ts4 kd ts5 vss sg13_lv_nmos w=1u l=10u
xts6 ts5 kd vss vss sg13_lv_nmos w=1u l=10u
xkts v1 kt ks vss sg13_hv_nmos w=12u l=3u ng=4 ; holds ks at the diode's own drain level, 3.3 UT at the fast corner,
* so that copy and diode lose the same share; a thin-oxide pair had too little VGS to do so
xtd1 kd kd td1 vss sg13_lv_nmos w=1u l=10u ; the diode of that copy, under a diode-connected cascode
xtd2 td1 kd td2 vss sg13_lv_nmos w=1u l=10u
xtd3 td2 kd td3 vss sg13_lv_nmos w=1u l=10u
xtd4 td3 kd td4 vss sg13_lv_nmos w=1u l=10u
xtd5 td4 kd td5 vss sg13_lv_nmos w=1u l=10u
xtd6 td5 kd vss vss sg13_lv_nmos w=1u l=10u
xktd kt kt kd vss sg13_hv_nmos w=12u l=3u ng=4
xtp1 kp tmd tp1 vss sg13_hv_nmos w=3u l=10u ; feeds the pMOS master
xtp2 tp1 tmd tp2 vss sg13_hv_nmos w=3u l=10u
xtp3 tp2 tmd vss vss sg13_hv_nmos w=3u l=10u
xktp pm idac kp vss sg13_lv_nmos w=12u l=3u ng=4

* pMOS master and its copies: reference feeds of both nodes and the replica
xpm pm0 pm vdd gatlog_core_copy ; 270 um2 each, 0.4 % sigma between replica and core
xkpm pm vcp pm0 vdd sg13_lv_pmos w=3u l=3u
xpc1 pc1 pm vdd gatlog_core_copy
xkc1 d1 vcp pc1 vdd sg13_lv_pmos w=3u l=3u
xpc2 pc2 pm vdd gatlog_core_copy
xkc2 d2 vcp pc2 vdd sg13_lv_pmos w=3u l=3u
xpc3 pc3 pm vdd gatlog_core_copy
xkc3 rampsw vcp pc3 vdd sg13_lv_pmos w=3u l=3u
xpc4 pc4 pm vdd gatlog_core_copy
xkc4 kt vcp pc4 vdd sg13_lv_pmos w=3u l=3u

* pMOS cascode bias
xpb vcp vcp vdd vdd sg13_lv_pmos w=1u l=20u ; strong inversion, vcp about 0.4 V below vdd
xnb vcp vbnl vss vss sg13_lv_nmos w=4u l=8u ; 50 nA

* replica capacitor, two plates 1.4 % wider than those of C1, for the cascode gates and mirror drains
* that the state nodes carry and the ramp lacks; with the extracted core the trim then centres f0 at tt
xcra ramp vss cap_cmim w=58.5u l=57.7u
xcrb ramp vss cap_cmim w=58.5u l=57.7u

* precharge T-switches to vpre
xpi prechb precharge vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xni prechb precharge vss vss sg13_lv_nmos w=0.5u l=0.13u
xs1a v1 precharge t1 vss sg13_lv_nmos w=0.5u l=0.5u
xs1ap v1 prechb t1 vdd sg13_lv_pmos w=0.5u l=0.5u ; the states sit up to 0.8 V at the slow corner
xs1b t1 precharge vpre vss sg13_lv_nmos w=0.5u l=0.5u
xs1bp t1 prechb vpre vdd sg13_lv_pmos w=0.5u l=0.5u
xs1c t1 prechb vpre vss sg13_lv_nmos w=0.5u l=0.5u ; holds the middle at vpre when off
xs2a v2 precharge t2 vss sg13_lv_nmos w=0.5u l=0.5u
xs2ap v2 prechb t2 vdd sg13_lv_pmos w=0.5u l=0.5u
xs2b t2 precharge vpre vss sg13_lv_nmos w=0.5u l=0.5u
xs2bp t2 prechb vpre vdd sg13_lv_pmos w=0.5u l=0.5u
xs2c t2 prechb vpre vss sg13_lv_nmos w=0.5u l=0.5u
.ends gatlog_core

* tuning copy, three branches of 3u x 30u, each device its own mismatch draw; dense enough that the
* master diode keeps 5 UT of drain at the fast corner, where a 3u/10u unit sat at 2.6 UT
.subckt gatlog_core_copy d g s
xa1 a1 g s s sg13_lv_pmos w=3u l=10u
xa2 a2 g a1 s sg13_lv_pmos w=3u l=10u
xa3 d g a2 s sg13_lv_pmos w=3u l=10u
xb1 b1 g s s sg13_lv_pmos w=3u l=10u
xb2 b2 g b1 s sg13_lv_pmos w=3u l=10u
xb3 d g b2 s sg13_lv_pmos w=3u l=10u
xc1 c1 g s s sg13_lv_pmos w=3u l=10u
xc2 c2 g c1 s sg13_lv_pmos w=3u l=10u
xc3 d g c2 s sg13_lv_pmos w=3u l=10u
.ends gatlog_core_copy

* state follower, W/L 1/30 at 50 nA on a bootstrapped drain; its offset only relabels the state, so it is
* narrow: channel tunnelling into the node scales with gate area, and 1u x 30u drew 35 pA at the fast corner
.subckt gatlog_core_follower vdd vss in out vcp vbnl
xboot boot vcp vdd vdd sg13_lv_pmos w=2u l=20u ; about 100 nA
xlift vss in boot vdd sg13_lv_pmos w=2u l=1u ; boot one VSG over in: the gate-drain overlap then tunnels a fraction of a pA
xa boot in fa vss sg13_lv_nmos w=0.3u l=3u
xb fa in fb vss sg13_lv_nmos w=0.3u l=3u
xc fb in out vss sg13_lv_nmos w=0.3u l=3u
xload out vbnl vss vss sg13_lv_nmos w=4u l=8u ; 50 nA vbnl unit
.ends gatlog_core_follower

* ramp and low target followers, a matched pair: 1u x 18u for 0.9 mV sigma between the two, at W/L 1/18,
* whose lower VGS tunnels less per area; the low target leg keeps 5 UT at the fast corner
.subckt gatlog_core_level_follower vdd vss in out vcp vbnl
xboot boot vcp vdd vdd sg13_lv_pmos w=2u l=20u
xlift vss in boot vdd sg13_lv_pmos w=2u l=1u
xa boot in fa vss sg13_lv_nmos w=1u l=6u
xb fa in fb vss sg13_lv_nmos w=1u l=6u
xc fb in out vss sg13_lv_nmos w=1u l=6u
xload out vbnl vss vss sg13_lv_nmos w=4u l=8u
.ends gatlog_core_level_follower
