gatlog dc_table: drain-source voltage of every exponential device at the operating point, fixed code

.include "$ROOT/circuits/gatlog.spice"
.include "$ROOT/benches/fixed_code.inc"

xdut vdd 0 ibias in bp lp code5 code4 code3 code2 code1 code0 half integrate ramp_reset trim_en precharge cmp gatlog

* supplies and bias
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
iib vbs ibias {1u*ibias_scale}

* norton input and output loads
iin 0 in dc 0 ac 1n
rin in 0 1g
cin in 0 2p
vbp bp 0 0.6
vlp lp 0 0.6

* thermal voltage at the run's temperature, for the table in units of UT
but ut 0 v=8.617333e-5*(temper+273.15)
rut ut 0 1meg

* fixed code, half set, target powered so that its pair is in the table
vcode5 code5 0 {vdd*floor(fixed_code/32)}
vcode4 code4 0 {vdd*(floor(fixed_code/16) - 2*floor(fixed_code/32))}
vcode3 code3 0 {vdd*(floor(fixed_code/8) - 2*floor(fixed_code/16))}
vcode2 code2 0 {vdd*(floor(fixed_code/4) - 2*floor(fixed_code/8))}
vcode1 code1 0 {vdd*(floor(fixed_code/2) - 2*floor(fixed_code/4))}
vcode0 code0 0 {vdd*(fixed_code - 2*floor(fixed_code/2))}
vhalf half 0 {vdd}
vint integrate 0 0
vrr ramp_reset 0 {vdd}
vten trim_en 0 {vdd}
vpre precharge 0 0


.control
set num_threads=1

* the operating point has a latched solution next to the working one; a 10 ms pseudo-transient
* from power-up reaches the working one
optran 1 1 1 20u 10m 0
op
let bias_bp_ua = @n.xdut.xexbp.xm2.nsg13_lv_nmos[ids]*1e6
let bias_lp_ua = @n.xdut.xexlp.xm2.nsg13_lv_nmos[ids]*1e6
echo "bias_bp_ua = $&bias_bp_ua"
echo "bias_lp_ua = $&bias_lp_ua"

* one line a device, in mV
let vds_r1 = v(xdut.xcore.r1) - v(xdut.xcore.s1)
let vds_p1a = v(xdut.xcore.p1a) - v(xdut.xcore.s1)
let vds_p1b = v(xdut.xcore.p1b) - v(xdut.xcore.s1)
let vds_n1 = v(xdut.xcore.n1) - v(xdut.xcore.s1)
let vds_r2 = v(xdut.xcore.r2) - v(xdut.xcore.s2)
let vds_p2 = v(xdut.xcore.p2) - v(xdut.xcore.s2)
let vds_n2 = v(xdut.xcore.n2) - v(xdut.xcore.s2)
let vds_compressor = v(in) - v(xdut.vlg)
let vds_dummy = v(xdut.vdum) - v(xdut.vlg)
let vds_expander_bp = v(xdut.xexbp.dm) - v(xdut.vlg)
let vds_expander_lp = v(xdut.xexlp.dm) - v(xdut.vlg)
let vds_target_lo = v(xdut.vlohi) - v(xdut.xtarget.st)
let vds_target_hi = v(xdut.xtarget.vhih) - v(xdut.xtarget.st)
let vds_r1_mv = 1000*vds_r1
let vds_p1a_mv = 1000*vds_p1a
let vds_p1b_mv = 1000*vds_p1b
let vds_n1_mv = 1000*vds_n1
let vds_r2_mv = 1000*vds_r2
let vds_p2_mv = 1000*vds_p2
let vds_n2_mv = 1000*vds_n2
let vds_compressor_mv = 1000*vds_compressor
let vds_dummy_mv = 1000*vds_dummy
let vds_expander_bp_mv = 1000*vds_expander_bp
let vds_expander_lp_mv = 1000*vds_expander_lp
let vds_target_lo_mv = 1000*vds_target_lo
let vds_target_hi_mv = 1000*vds_target_hi
echo "vds_r1_mv = $&vds_r1_mv"
echo "vds_p1a_mv = $&vds_p1a_mv"
echo "vds_p1b_mv = $&vds_p1b_mv"
echo "vds_n1_mv = $&vds_n1_mv"
echo "vds_r2_mv = $&vds_r2_mv"
echo "vds_p2_mv = $&vds_p2_mv"
echo "vds_n2_mv = $&vds_n2_mv"
echo "vds_compressor_mv = $&vds_compressor_mv"
echo "vds_dummy_mv = $&vds_dummy_mv"
echo "vds_expander_bp_mv = $&vds_expander_bp_mv"
echo "vds_expander_lp_mv = $&vds_expander_lp_mv"
echo "vds_target_lo_mv = $&vds_target_lo_mv"
echo "vds_target_hi_mv = $&vds_target_hi_mv"

* the least of them, in thermal voltages
let least = vds_r1
if vds_p1a lt least
  let least = vds_p1a
end
if vds_p1b lt least
  let least = vds_p1b
end
if vds_n1 lt least
  let least = vds_n1
end
if vds_r2 lt least
  let least = vds_r2
end
if vds_p2 lt least
  let least = vds_p2
end
if vds_n2 lt least
  let least = vds_n2
end
if vds_compressor lt least
  let least = vds_compressor
end
if vds_dummy lt least
  let least = vds_dummy
end
if vds_expander_bp lt least
  let least = vds_expander_bp
end
if vds_expander_lp lt least
  let least = vds_expander_lp
end
if vds_target_lo lt least
  let least = vds_target_lo
end
if vds_target_hi lt least
  let least = vds_target_hi
end
let min_vds_ut = least/v(ut)
let ut_mv = 1000*v(ut)
echo "ut_mv = $&ut_mv"
echo "min_vds_ut = $&min_vds_ut"
.endc

.end
