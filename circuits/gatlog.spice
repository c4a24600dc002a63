* gatlog: self-calibrating log-domain biquad, band-pass and low-pass current outputs
.subckt gatlog vdd vss ibias iptat in bp lp code5 code4 code3 code2 code1 code0 half integrate ramp_reset trim_en precharge cmp

xbias vdd vss ibias iptat vbnl vbp vbpd vcg vlg icmp gatlog_bias
xcomp vdd vss in vin vdum vpre vlg vbp vbnl vcg gatlog_compressor
xora vdd vss in vin vbp vbnl vcg gatlog_ora
xcore vdd vss vin vdum vpre precharge v1f v2f idac rampsw ramp rampf vlohi vlo vbnl gatlog_core
xexbp vdd vss bp v1f vlg vbp vcg gatlog_expander
xexlp vdd vss lp v2f vlg vbp vcg gatlog_expander
xdac vdd vss code5 code4 code3 code2 code1 code0 half vbpd idac gatlog_dac
xtarget vdd vss trim_en vbnl vlohi vlo vhi gatlog_target
xreplica vdd vss integrate ramp_reset rampsw ramp vlohi gatlog_replica
xcmp vdd vss rampf vhi trim_en icmp cmp gatlog_comparator

* estimated wire loads: the smallest cap_cmim, 75 fF, stands for a few hundred um of wire
xwin in vss cap_cmim w=7u l=7u
xwvin vin vss cap_cmim w=7u l=7u
xwdum vdum vss cap_cmim w=7u l=7u
xwv1f v1f vss cap_cmim w=7u l=7u
xwv2f v2f vss cap_cmim w=7u l=7u
xwramp rampf vss cap_cmim w=7u l=7u
xwvhi vhi vss cap_cmim w=7u l=7u
xwidac idac vss cap_cmim w=7u l=7u
.ends gatlog
