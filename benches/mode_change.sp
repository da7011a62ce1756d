* ALFIT mode change: settling of out when the lowpass pin and the trim code change together, from a supply ramp
.include fixture.inc

.control
* trim codes of both modes, by AC
.include search.inc
set bandpass_code = $code
alterparam lp=1
.include lowpass_search.inc
set lowpass_code = $code
alterparam lp=0

* bandpass code on the trim pins, the lowpass code between their edges
set trial = $bandpass_code
.include set_code.inc
set trial = $lowpass_code
.include code_bits.inc
alterparam hi0=$&bit0
alterparam hi1=$&bit1
alterparam hi2=$&bit2
alterparam hi3=$&bit3
alterparam hi4=$&bit4

* 100 us in each mode
* The first change comes 100 us after the 10 us ramp, well past the power-up
* wait, with no operating point before it, because the case that matters is
* an idle bottom plate that the ramp carried up. The step is held at 50 ns
* so that the run is repeatable.
let change_on = 10u + 100u
let change_off = change_on + 100u
let stop = change_off + 100u
set change_on = "$&change_on"
set change_off = "$&change_off"
set stop = "$&stop"
foreach bit 0 1 2 3 4
  alterparam on{$bit} = $change_on
  alterparam off{$bit} = $change_off
end
alterparam lp_on = $change_on
alterparam lp_off = $change_off
alterparam ramp_from=0
alterparam ramp=10u
reset
save out
tran 50n $stop 0 50n

* settled level of each interval, the mean of its last 10 us
linearize v(out)
let first = (time ge $change_on - 10u)*(time lt $change_on)
let second = (time ge $change_off - 10u)*(time lt $change_off)
let third = time ge $stop - 10u
let out_bandpass_v = mean(first*v(out))/mean(first)
let out_lowpass_v = mean(second*v(out))/mean(second)
let out_back_v = mean(third*v(out))/mean(third)
print out_bandpass_v out_lowpass_v out_back_v

* settling time, to the last point over 10 mV from the new level
let after_on = (time gt $change_on)*(time lt $change_off)
let after_off = time gt $change_off
let outside_on = after_on*(abs(v(out) - out_lowpass_v) gt 10m)
let outside_off = after_off*(abs(v(out) - out_back_v) gt 10m)
let late_on = vecmax(time*outside_on) - $change_on
let late_off = vecmax(time*outside_off) - $change_off
let settle_lowpass = late_on*(late_on gt 0)
let settle_bandpass = late_off*(late_off gt 0)
set settle_lowpass = "$&settle_lowpass"
set settle_bandpass = "$&settle_bandpass"
set out_bandpass = "$&out_bandpass_v"
set out_lowpass = "$&out_lowpass_v"
set out_back = "$&out_back_v"
destroy all

* A macro that never starts has nothing to settle, so each settled level
* must also be within 10 mV of the operating point of its mode, or no
* settling time is printed and the row fails.
alterparam ramp_from=1
reset
op
set op_bandpass = "$&v(out)"
alterparam lp=1
set trial = $lowpass_code
.include set_code.inc
op
set op_lowpass = "$&v(out)"
let off_bandpass_mv = 1000*abs($out_bandpass - $op_bandpass)
let off_lowpass_mv = 1000*abs($out_lowpass - $op_lowpass)
let off_back_mv = 1000*abs($out_back - $op_bandpass)
echo "settled levels against the operating points: bandpass $&off_bandpass_mv mV, lowpass $&off_lowpass_mv mV, back $&off_back_mv mV"

let bandpass_code = $bandpass_code
let lowpass_code = $lowpass_code
print bandpass_code lowpass_code
if off_bandpass_mv <= 10 & off_lowpass_mv <= 10 & off_back_mv <= 10
  let settle_lowpass_us = $settle_lowpass*1e6
  let settle_bandpass_us = $settle_bandpass*1e6
  let settle_us = settle_lowpass_us
  if settle_bandpass_us > settle_lowpass_us
    let settle_us = settle_bandpass_us
  end
  print settle_lowpass_us settle_bandpass_us settle_us
else
  echo "mode change failed: a settled level is not at the operating point of its mode"
end
.endc
.end
