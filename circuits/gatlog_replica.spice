* gatlog replica: steers irep into Crep or a dump, and resets Crep to the low target level
.subckt gatlog_replica vdd vss integrate ramp_reset rampsw ramp vlohi

* local inverters
xiip intb integrate vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xiin intb integrate vss vss sg13_lv_nmos w=0.5u l=0.13u
xirp rstb ramp_reset vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xirn rstb ramp_reset vss vss sg13_lv_nmos w=0.5u l=0.13u

* steering T-switch into the ramp, its middle parked on the dump when off; transmission gates, because
* the ramp reaches 0.8 V at the slow corner, where an nMOS alone stops conducting
xsa rampsw integrate ma vss sg13_lv_nmos w=0.5u l=0.5u
xsap rampsw intb ma vdd sg13_lv_pmos w=0.5u l=0.5u
xsb ma integrate ramp vss sg13_lv_nmos w=0.5u l=0.5u
xsbp ma intb ramp vdd sg13_lv_pmos w=0.5u l=0.5u
xsc ma intb dump vss sg13_lv_nmos w=0.5u l=0.5u
xsd rampsw intb dump vss sg13_lv_nmos w=0.5u l=0.5u
* dump: a weak diode that sits about 0.3 V up, close to the ramp, so the parked middle node holds the
* ramp-side switch at a negative VGS; parked near ground it leaked 0.45 nA out of Crep at the fast corner
xdump dump dump da vss sg13_lv_nmos w=0.15u l=10u
xdumpb da dump db vss sg13_lv_nmos w=0.15u l=10u
xdumpc db dump dc vss sg13_lv_nmos w=0.15u l=10u
xdumpd dc dump vss vss sg13_lv_nmos w=0.15u l=10u

* reset T-switch to vlohi, its middle parked on vlohi when off
xra ramp ramp_reset mr vss sg13_lv_nmos w=0.5u l=0.5u
xrap ramp rstb mr vdd sg13_lv_pmos w=0.5u l=0.5u
xrb mr ramp_reset vlohi vss sg13_lv_nmos w=0.5u l=0.5u
xrbp mr rstb vlohi vdd sg13_lv_pmos w=0.5u l=0.5u
xrc mr rstb vlohi vss sg13_lv_nmos w=0.5u l=0.5u
.ends gatlog_replica
