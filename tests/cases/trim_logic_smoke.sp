gatlog trim logic smoke test in d_cosim

.param vdd = 1.2
.param period = 661.8u
.param target = 23

* the reset release falls 1 us after a rising clock edge
.param release = 1m
.param clock_delay = {release - 1u - period}

* lsb step of the test ramp and its comparator threshold
.param unit = 10n
.param cramp = 1n
.param threshold = {(target + 0.5) * unit * period / cramp}

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

* found on the sourcepath of the run folder, where $ROOT has been filled in
.include trim_logic.inc

vsupply vdd 0 {vdd}

* clock and reset sources
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 100n 100n {period/2 - 100n} {period})
rclock clock_source clk 1k
vreset reset_source 0 pwl(0 0 {release} 0 {release + 1u} {vdd})
rreset reset_source rst_n 1k

* test comparator, not product
* the ramp charges in proportion to the code while integrate is high and discharges while
* ramp_reset is high, so the target is found only when both are in sequence and integrate
* lasts exactly one clock period
bcharge 0 ramp i = {unit} * v(integrate) / {vdd}
+ * (32 * v(code5) + 16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / {vdd}
bdischarge ramp 0 i = 1m * v(ramp) * v(ramp_reset) / {vdd}
cramp ramp 0 {cramp}
rramp ramp 0 10g
bcompare compare_source 0 v = {vdd / 2} * (1 + tanh((v(ramp) - {threshold}) / 1m))
rcompare compare_source cmp 10k

* loads for the outputs
cload_code5 code5 0 10f
cload_code4 code4 0 10f
cload_code3 code3 0 10f
cload_code2 code2 0 10f
cload_code1 code1 0 10f
cload_code0 code0 0 10f
cload_half half 0 10f
cload_integrate integrate 0 10f
cload_ramp_reset ramp_reset 0 10f
cload_trim_en trim_en 0 10f
cload_precharge precharge 0 10f
cload_done done 0 10f

.options method=gear reltol=1e-4

.control
set num_threads=1
save clk rst_n cmp ramp code5 code4 code3 code2 code1 code0 half integrate ramp_reset trim_en precharge done
tran 1u 11m

* d_cosim starts every output at 0 and sets the reset levels at its first step
meas tran start_precharge when v(precharge)=0.6 rise=1

* levels in reset, before any clock edge
meas tran reset_code5 find v(code5) at=5u
meas tran reset_code0 find v(code0) at=5u
meas tran reset_half find v(half) at=5u
meas tran reset_integrate find v(integrate) at=5u
meas tran reset_ramp_reset find v(ramp_reset) at=5u
meas tran reset_trim_en find v(trim_en) at=5u
meas tran reset_precharge find v(precharge) at=5u
meas tran reset_done find v(done) at=5u

* timing
meas tran clock_rise when v(clk)=0.6 rise=3
meas tran clock_next when v(clk)=0.6 rise=4
meas tran release_time when v(rst_n)=0.6 rise=1
meas tran precharge_fall when v(precharge)=0.6 fall=1
meas tran integrate_rise when v(integrate)=0.6 rise=1
meas tran integrate_fall when v(integrate)=0.6 fall=1
meas tran done_rise when v(done)=0.6 rise=1
meas tran half_rise when v(half)=0.6 rise=1
meas tran trim_en_fall when v(trim_en)=0.6 fall=1

* levels during the search and after the freeze
meas tran search_half find v(half) at=5m
meas tran search_trim_en find v(trim_en) at=5m
meas tran frozen_half find v(half) at=10.9m
meas tran frozen_trim_en find v(trim_en) at=10.9m
meas tran frozen_integrate find v(integrate) at=10.9m
meas tran frozen_ramp_reset find v(ramp_reset) at=10.9m
meas tran frozen_precharge find v(precharge) at=10.9m
meas tran frozen_code5 find v(code5) at=10.9m
meas tran frozen_code4 find v(code4) at=10.9m
meas tran frozen_code3 find v(code3) at=10.9m
meas tran frozen_code2 find v(code2) at=10.9m
meas tran frozen_code1 find v(code1) at=10.9m
meas tran frozen_code0 find v(code0) at=10.9m

let clock_period = clock_next - clock_rise
let done_cycles = (done_rise - release_time) / clock_period
let precharge_cycles = (precharge_fall - release_time) / clock_period
let integrate_cycles = (integrate_fall - integrate_rise) / clock_period
let half_delay = half_rise - done_rise
let trim_en_delay = trim_en_fall - done_rise
let code = 32*(frozen_code5 gt 0.6) + 16*(frozen_code4 gt 0.6) + 8*(frozen_code3 gt 0.6) + 4*(frozen_code2 gt 0.6) + 2*(frozen_code1 gt 0.6) + (frozen_code0 gt 0.6)
print clock_period
print done_cycles
print precharge_cycles
print integrate_cycles
print half_delay
print trim_en_delay
print code
.endc

.end
