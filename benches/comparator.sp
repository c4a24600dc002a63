gatlog comparator: slow ramps around the threshold at three common-mode levels, then overdrive steps

.param threshold_high = 0.75
.param threshold_mid = 0.55
.param threshold_low = 0.40
.param span = 5m
.param segment = 2.6m
.param start = 100u

* supplies
vsupply vdd_dut 0 {vdd}
vlogic vdd_logic 0 {vdd}

* bias sink: 100 nA from ibias, with a soft knee near 0 V like a transistor sink
bbias ibias 0 i = {100n*ibias_scale}*(1 - exp(-max(v(ibias), 0)/25m))

* enable through a kit buffer, low for the first 50 us
venable enable_source 0 pwl(0 0 50u 0 50.001u {vdd})
renable enable_source enable_in 1k
xenable en enable_in vdd_logic 0 sg13g2_buf_1

* threshold: vhi is a diode-connected weak-inversion gate, about 10 MOhm
* the levels step downwards only, so that the lagging threshold never crosses the ramp between segments
vthreshold threshold_source 0 pwl(0 {threshold_high}
+ {start+segment} {threshold_high} {start+segment+10u} {threshold_mid}
+ {start+2*segment} {threshold_mid} {start+2*segment+10u} {threshold_low})
rthreshold threshold_source inn 10meg
cthreshold inn 0 300f

* ramp: up then down through each threshold, 10 mV in 1 ms each way, from a follower of about 100 kOhm
vramp ramp_source 0 pwl(0 {threshold_high-span}
+ {start+200u} {threshold_high-span} {start+1200u} {threshold_high+span}
+ {start+1400u} {threshold_high+span} {start+2400u} {threshold_high-span}
+ {start+segment} {threshold_high-span} {start+segment+10u} {threshold_mid-span}
+ {start+segment+200u} {threshold_mid-span} {start+segment+1200u} {threshold_mid+span}
+ {start+segment+1400u} {threshold_mid+span} {start+segment+2400u} {threshold_mid-span}
+ {start+2*segment} {threshold_mid-span} {start+2*segment+10u} {threshold_low-span}
+ {start+2*segment+200u} {threshold_low-span} {start+2*segment+1200u} {threshold_low+span}
+ {start+2*segment+1400u} {threshold_low+span} {start+2*segment+2400u} {threshold_low-span})
rramp ramp_source inp 100k

xdut vdd_dut 0 inp inn en ibias out gatlog_comparator

* next stage: the kit buffer towards the trim logic
xoutput cmp out vdd_logic 0 sg13g2_buf_1
ccmp cmp 0 5f

.control
set num_threads=1
save v(vdd_dut) v(inp) v(out) i(vsupply)
tran 1u 7.9m 0 2u

let half_level = v(vdd_dut)[0]/2
set half = $&half_level
let failed = 0

* supply current: disabled, then enabled at the 0.55 V threshold with the output low and high
meas tran idd_off avg i(vsupply) from=20u to=50u
meas tran idd_on avg i(vsupply) from=2.8m to=2.9m
meas tran idd_on_high avg i(vsupply) from=4.0m to=4.1m
let idd_off_na = -idd_off*1e9
let idd_ua = -idd_on*1e6
let idd_high_ua = -idd_on_high*1e6
echo "idd_off_na = $&idd_off_na"
echo "idd_ua = $&idd_ua"
echo "idd_high_ua = $&idd_high_ua"

* trip points: first and last crossing of each ramp, so that chatter shows as a spread
let begin = 100u
foreach threshold 0.75 0.55 0.40
  set suffix = ""
  if $threshold = 0.40
    set suffix = "_low"
  end
  if $threshold = 0.75
    set suffix = "_high"
  end
  let up_from = begin + 200u
  let up_to = begin + 1400u
  let down_from = begin + 1400u
  let down_to = begin + 2600u
  let up_first = -1
  let up_last = -1
  let down_first = -1
  let down_last = -1
  meas tran up_first when v(out)=$half rise=1 from=$&up_from to=$&up_to
  meas tran up_last when v(out)=$half rise=last from=$&up_from to=$&up_to
  meas tran down_first when v(out)=$half fall=1 from=$&down_from to=$&down_to
  meas tran down_last when v(out)=$half fall=last from=$&down_from to=$&down_to
  if up_first < 0 or up_last < 0 or down_first < 0 or down_last < 0
    echo "error: no clean transition at the $threshold V threshold"
    let failed = 1
  else
    meas tran trip_up find v(inp) at=$&up_first
    meas tran trip_down find v(inp) at=$&down_first
    let offset = ((trip_up + trip_down)/2 - $threshold)*1e3
    let hysteresis = (trip_up - trip_down)*1e3
    let chatter = (up_last - up_first + down_last - down_first)*1e6
    echo "offset{$suffix}_mv = $&offset"
    echo "hysteresis{$suffix}_mv = $&hysteresis"
    echo "chatter{$suffix}_us = $&chatter"
    if $threshold = 0.55
      let step_up = (trip_up + trip_down)/2 + 0.5m
      let step_down = (trip_up + trip_down)/2 - 0.5m
    end
  end
  let begin = begin + 2.6m
end

* decision delay: from 20 mV below to 0.5 mV above the trip point, then from 20 mV above to 0.5 mV below
if failed = 0
  let low_start = 0.55 - 20m
  let high_start = 0.55 + 20m
  alter @vthreshold[pwl] = [ 0 0.55 1 0.55 ]
  alter @vramp[pwl] = [ 0 $&low_start 100u $&low_start 100.001u $&step_up 300u $&step_up 300.001u $&high_start 400u $&high_start 400.001u $&step_down 600u $&step_down ]
  tran 0.1u 600u 0 1u
  let delay_rise = -1
  let delay_fall = -1
  meas tran delay_rise when v(out)=$half rise=1 from=100u to=300u
  meas tran delay_fall when v(out)=$half fall=1 from=400u to=600u
  if delay_rise < 0 or delay_fall < 0
    echo "error: no decision within 200 us at 0.5 mV overdrive"
  else
    let delay_rise_us = (delay_rise - 100u)*1e6
    let delay_fall_us = (delay_fall - 400u)*1e6
    let delay = delay_rise_us
    if delay_fall_us > delay
      let delay = delay_fall_us
    end
    echo "delay_rise_us = $&delay_rise_us"
    echo "delay_fall_us = $&delay_fall_us"
    echo "delay_us = $&delay"
  end
end
.endc

.end
