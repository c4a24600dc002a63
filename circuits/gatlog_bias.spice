* gatlog bias: ibias mirrors, log-domain ground vlg and the gate lines of every block
.subckt gatlog_bias vdd vss ibias iptat vbnl vbp vbpd vcg vlg icmp

* ibias diode, 1 uA, over a cascode diode: the vbp copy below sees the diode's own drain voltage
xnck ibias ibias vbn vss sg13_lv_nmos w=20u l=4u ng=5 ; five 0.2 uA units of 4u/4u
xnin vbn vbn vss vss sg13_lv_nmos w=20u l=4u ng=5 ; vbn line

* vbp line: pMOS unit 4u/4u at 0.2 uA
xnpk vbp ibias np vss sg13_lv_nmos w=4u l=4u ; cascode, holds np at the vbn level against DIBL
xnp np vbn vss vss sg13_lv_nmos w=4u l=4u ; one vbn unit
xpp vbp vbp vdd vdd sg13_lv_pmos w=4u l=4u ; vbp diode, every pMOS unit copies it

* vbnl line: nMOS unit 4u/8u at 50 nA
xpl vbnl vbp vdd vdd sg13_lv_pmos w=4u l=4u ; 0.2 uA into four units
xnl vbnl vbnl vss vss sg13_lv_nmos w=16u l=8u ng=4 ; copies are single 4u/8u fingers

* iptat diode, 1 uA PTAT, under a cascode diode like the ibias diode
xntk iptat iptat vtn vss sg13_lv_nmos w=160u l=16u ng=20 ; twenty units of 50 nA
xnt vtn vtn vss vss sg13_lv_nmos w=40u l=25u ng=20 ; 2u/25u units: a 8u/16u diode sat at 2.5 UT at the fast corner, and f0 drifted 4 %

* vbpd line: pMOS unit 3u/25u at 0.5 nA for the DAC, PTAT so that f0 holds after the freeze
xndk vbpd iptat nd vss sg13_lv_nmos w=8u l=16u ; cascode, the copy sees the diode's own drain voltage
xnd nd vtn vss vss sg13_lv_nmos w=2u l=25u ; one unit, 50 nA
xpd vbpd vbpd vdd vdd sg13_lv_pmos w=273u l=25u ng=91 ; 91 units share it, so tt trims near code 23; ratios by finger count only

* vlg: flipped follower, cascoded on both sides so that the signal currents of compressor and expanders
* move vlg by microvolts only; a moving vlg reaches the core through vdum and mixes the two outputs
xpr vr vbp vdd vdd sg13_lv_pmos w=4u l=4u ; 0.2 uA
xnr vr vr vss vss sg13_lv_nmos w=1u l=6u ; strong inversion, vr about 0.55 V
xpa pa vbp vdd vdd sg13_lv_pmos w=4u l=4u ; 0.2 uA through the follower
xpac xa vbpc pa vdd sg13_lv_pmos w=4u l=4u
xnac xa vcg na vss sg13_lv_nmos w=20u l=2u ng=4
xna na vr vlg vss sg13_lv_nmos w=20u l=2u ng=4 ; weak inversion, vlg = vr - VGS about 0.15 V
xnb vlg xa vss vss sg13_lv_nmos w=2u l=4u ; strong inversion, lifts xa above the cascode at 4 to 7 uA
xcb xa vss cap_cmim w=20u l=20u ; 0.6 pF, dominant pole of the follower loop
xpb1 pb1 pb1 vdd vdd sg13_lv_pmos w=4u l=4u ; vbpc, two pMOS diodes below vdd
xpb2 vbpc vbpc pb1 vdd sg13_lv_pmos w=4u l=4u
xnbc vbpc vbnl vss vss sg13_lv_nmos w=4u l=8u ; one vbnl unit

* vcg: gate of the cascodes on every log-domain drain (ORA input, dummy, expanders), so that all of
* them sit at one level, about nUT ln16 above the dummy's own gate voltage
xpc vcg vbp vdd vdd sg13_lv_pmos w=4u l=4u ; 0.2 uA
xnc1 vcg vcg nc vss sg13_lv_nmos w=10u l=2u ng=2 ; half of the ORA common-gate device, equal density
xnc2 nc nc vlg vss sg13_lv_nmos w=1u l=2.5u ; 16 times the dummy's density: the log-domain devices keep 5 UT where VGS falls to 85 mV

* comparator bias, sunk from its own diode
xncmp icmp vbnl vss vss sg13_lv_nmos w=8u l=8u ng=2 ; two vbnl units, about 0.1 uA
.ends gatlog_bias
