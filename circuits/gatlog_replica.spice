* gatlog replica: steers irep into Crep or a dump, and resets Crep to the low target level
.subckt gatlog_replica vdd vss integrate ramp_reset rampsw ramp vlohi

* local inverters
xiip intb integrate vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xiin intb integrate vss vss sg13_lv_nmos w=0.5u l=0.13u
xirp rstb ramp_reset vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xirn rstb ramp_reset vss vss sg13_lv_nmos w=0.5u l=0.13u

* steering T-switch into the ramp, its middle parked on the dump when off
xsa rampsw integrate ma vss sg13_lv_nmos w=0.5u l=0.5u
xsb ma integrate ramp vss sg13_lv_nmos w=0.5u l=0.5u
xsc ma intb dump vss sg13_lv_nmos w=0.5u l=0.5u
xsd rampsw intb dump vss sg13_lv_nmos w=0.5u l=0.5u
xdump dump dump vss vss sg13_lv_nmos w=0.5u l=10u ; sinks irep near the ramp level, so the cascoded copy barely moves

* reset T-switch to vlohi, its middle parked on vlohi when off
xra ramp ramp_reset mr vss sg13_lv_nmos w=0.5u l=0.5u
xrb mr ramp_reset vlohi vss sg13_lv_nmos w=0.5u l=0.5u
xrc mr rstb vlohi vss sg13_lv_nmos w=0.5u l=0.5u
.ends gatlog_replica
