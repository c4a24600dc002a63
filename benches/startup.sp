gatlog startup: supply ramp from zero with every capacitor discharged, settling of both output bias currents

.include "$ROOT/circuits/gatlog.spice"
.include "$ROOT/benches/fixed_code.inc"

.param release = 1m
.param edge = 20n
.param ramp = 10u

xdut vdd 0 ibias iptat in bp lp code5 code4 code3 code2 code1 code0 half integrate ramp_reset trim_en precharge cmp gatlog

.include "$ROOT/benches/supply_ramp.inc"

* norton input at rest, outputs held by a next stage that powers up with the supply
iin 0 in dc 0
rin in 0 1g
cin in 0 2p
vbp bp 0 pwl(0 0 {ramp} 0.6)
vlp lp 0 pwl(0 0 {ramp} 0.6)

* fixed code and half, on sources that follow the supply ramp
vcode5 code5 0 pwl(0 0 {ramp} {vdd*floor(fixed_code/32)})
vcode4 code4 0 pwl(0 0 {ramp} {vdd*(floor(fixed_code/16) - 2*floor(fixed_code/32))})
vcode3 code3 0 pwl(0 0 {ramp} {vdd*(floor(fixed_code/8) - 2*floor(fixed_code/16))})
vcode2 code2 0 pwl(0 0 {ramp} {vdd*(floor(fixed_code/4) - 2*floor(fixed_code/8))})
vcode1 code1 0 pwl(0 0 {ramp} {vdd*(floor(fixed_code/2) - 2*floor(fixed_code/4))})
vcode0 code0 0 pwl(0 0 {ramp} {vdd*(fixed_code - 2*floor(fixed_code/2))})
vhalf half 0 pwl(0 0 {ramp} {vdd})
vint integrate 0 0
vrr ramp_reset 0 pwl(0 0 {ramp} {vdd})
vten trim_en 0 0

* precharge high through the ramp and released 1 ms later, as the trim logic does in reset
vpre pres 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+edge} 0)
rpre pres precharge 1k

.csparam expected_ua = {ibias_scale}
.csparam release_ms = {release*1e3}

* the default truncation-error tolerance stops the run with a timestep too small about 5 us after the
* ramp, while the compressor loop slews; a tighter one gets through at little cost
.option trtol=1

.control
set num_threads=1
save @n.xdut.xexbp.xm2.nsg13_lv_nmos[ids] @n.xdut.xexlp.xm2.nsg13_lv_nmos[ids]
tran 2u 10m 0 10u uic

* final values and the bias check: a latched state leaves an expander near zero
let bp = @n.xdut.xexbp.xm2.nsg13_lv_nmos[ids]*1e6
let lp = @n.xdut.xexlp.xm2.nsg13_lv_nmos[ids]*1e6
let last = length(time) - 1
let final_bp_ua = bp[last]
let final_lp_ua = lp[last]
echo "final_bp_ua = $&final_bp_ua"
echo "final_lp_ua = $&final_lp_ua"

* largest deviation over the last millisecond, to show that the end values are final
let late = time gt 9m
let drift_bp = vecmax(abs(bp/final_bp_ua - 1)*late)
let drift_lp = vecmax(abs(lp/final_lp_ua - 1)*late)
let drift_pct = 100*drift_bp
if drift_lp gt drift_bp
  let drift_pct = 100*drift_lp
end
echo "drift_pct = $&drift_pct"

* settling: the last sample outside 1 % of the final value, for either current
let out_bp = abs(bp/final_bp_ua - 1) gt 0.01
let out_lp = abs(lp/final_lp_ua - 1) gt 0.01
let settle_bp_ms = vecmax(time*out_bp)*1e3
let settle_lp_ms = vecmax(time*out_lp)*1e3
let settle_ms = settle_bp_ms
if settle_lp_ms gt settle_ms
  let settle_ms = settle_lp_ms
end
let after_release_ms = settle_ms - release_ms
let worst = abs(final_bp_ua - expected_ua)
if abs(final_lp_ua - expected_ua) gt worst
  let worst = abs(final_lp_ua - expected_ua)
end
if worst gt 0.1*expected_ua
  echo "error: an expander bias is more than 10 % off at the end, latched start-up"
else
  echo "settle_bp_ms = $&settle_bp_ms"
  echo "settle_lp_ms = $&settle_lp_ms"
  echo "settle_ms = $&settle_ms"
  echo "after_release_ms = $&after_release_ms"
end
.endc

.end
