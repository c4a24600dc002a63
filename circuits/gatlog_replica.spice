* gatlog replica: steers irep into Crep or a dump, and resets Crep to the low target level
.subckt gatlog_replica vdd vss integrate ramp_reset rampsw ramp vlohi

* local inverters
xiip intb integrate vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xiin intb integrate vss vss sg13_lv_nmos w=0.5u l=0.13u
xirp rstb ramp_reset vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xirn rstb ramp_reset vss vss sg13_lv_nmos w=0.5u l=0.13u

* Every switch on the ramp path is a pMOS. An on nMOS with its gate at vdd tunnels about 0.1 nA into
* the ramp at the fast corner, 5 % of Itun; an on pMOS sees only the ramp level across its oxide.
* An off pMOS has its gate at vdd, 0.5 V or more above its channel, and leaks well under a pA.

* steering T-switch into the ramp, its middle parked on the dump when off
xsa rampsw intb ma vdd sg13_lv_pmos w=0.5u l=0.5u
xsb ma intb ramp vdd sg13_lv_pmos w=0.5u l=0.5u
xsc ma integrate dump vdd sg13_lv_pmos w=0.5u l=0.5u
xsd rampsw integrate dump vdd sg13_lv_pmos w=0.5u l=0.5u

* dump: a weak diode that carries irep between integrations
xdump dump dump da vss sg13_lv_nmos w=0.15u l=10u
xdumpb da dump db vss sg13_lv_nmos w=0.15u l=10u
xdumpc db dump dc vss sg13_lv_nmos w=0.15u l=10u
xdumpd dc dump vss vss sg13_lv_nmos w=0.15u l=10u

* reset T-switch to vlohi, its middle parked on vlohi when off
xra ramp rstb mr vdd sg13_lv_pmos w=0.5u l=0.5u
xrb mr rstb vlohi vdd sg13_lv_pmos w=0.5u l=0.5u
xrc mr ramp_reset vlohi vdd sg13_lv_pmos w=0.5u l=0.5u
.ends gatlog_replica
