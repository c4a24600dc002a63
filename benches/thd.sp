gatlog thd: 500 nA peak at 200 Hz into the Norton input from power-up, low-pass output current

.include "$ROOT/circuits/gatlog.spice"
.include "$ROOT/benches/fixed_code.inc"

.param release = 1m
.param edge = 20n
.param ramp = 10u

xdut vdd 0 ibias iptat in bp lp code5 code4 code3 code2 code1 code0 half integrate ramp_reset trim_en precharge cmp gatlog

.include "$ROOT/benches/supply_ramp.inc"

* norton input and outputs held by a next stage that powers up with the supply
* the sine starts 0.5 ms after the precharge release, because at the slow corner a start on the release
* edge itself stops the run with a timestep too small
iin 0 in sin(0 500n 200 {release+0.5m})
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

* precharge high from power-up, released as the reset synchroniser would release it
vpre pres 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+edge} 0)
rpre pres precharge 1k

* the default truncation-error tolerance stops the run with a timestep too small about 5 us after the
* ramp, while the compressor loop slews; a tighter one gets through at little cost
.option trtol=1

.control
set num_threads=1
save i(vlp)

* every capacitor starts discharged; two periods at the end are measured
tran 2u 15m 4m 10u uic
set wr_singlescale
set wr_vecnames
wrdata thd.txt i(vlp)
.endc

.end
