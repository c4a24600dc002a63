gatlog mismatch share: small-signal response at the fixed code, after the pseudo-transient operating point
* the deck of the design-time study of Mismatch share of f0 (make mismatch), which reworks it per group;
* the product's open_loop bench is benches/open_loop.py

.include "$ROOT/circuits/gatlog.spice"
.include "$ROOT/benches/fixed_code.inc"

xdut vdd 0 ibias iptat in bp lp code5 code4 code3 code2 code1 code0 half integrate ramp_reset trim_en precharge cmp gatlog

.include "$ROOT/benches/supply.inc"

* norton input and output loads
iin 0 in dc 0 ac 1n
rin in 0 1g
cin in 0 2p
vbp bp 0 0.6
vlp lp 0 0.6

* fixed code, half set, trim blocks off
vcode5 code5 0 {vdd*floor(fixed_code/32)}
vcode4 code4 0 {vdd*(floor(fixed_code/16) - 2*floor(fixed_code/32))}
vcode3 code3 0 {vdd*(floor(fixed_code/8) - 2*floor(fixed_code/16))}
vcode2 code2 0 {vdd*(floor(fixed_code/4) - 2*floor(fixed_code/8))}
vcode1 code1 0 {vdd*(floor(fixed_code/2) - 2*floor(fixed_code/4))}
vcode0 code0 0 {vdd*(fixed_code - 2*floor(fixed_code/2))}
vhalf half 0 {vdd}
vint integrate 0 0
vrr ramp_reset 0 {vdd}
vten trim_en 0 0
vpre precharge 0 0

.csparam expected_ua = {ibias_scale}

.control
set num_threads=1

* the whole circuit has had a second DC solution beside the one it powers up into, so the operating
* point (gmin stepping, then a 10 ms pseudo-transient) counts only with both expander biases within 10 %
optran 0 1 1 20u 10m 0
op
let bias_bp_ua = @n.xdut.xexbp.xm2.nsg13_lv_nmos[ids]*1e6
let bias_lp_ua = @n.xdut.xexlp.xm2.nsg13_lv_nmos[ids]*1e6
echo "bias_bp_ua = $&bias_bp_ua"
echo "bias_lp_ua = $&bias_lp_ua"
let expected = expected_ua
let worst = abs(bias_bp_ua - expected)
if abs(bias_lp_ua - expected) gt worst
  let worst = abs(bias_lp_ua - expected)
end

* no response file is written for a latched or failed operating point, so the post script fails the run
if worst gt 0.1*expected
  echo "error: an expander bias is more than 10 % off, latched or wrong operating point"
else
  ac dec 100 10 10k
  set wr_singlescale
  set wr_vecnames
  wrdata open_loop.txt i(vbp) i(vlp)
end
.endc

.end
