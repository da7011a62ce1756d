* ALFIT start-up: supply ramps of 10 us and 1 ms from 0 V, idac settling and the working point after each ramp
.include fixture.inc

.control
.include nominal.inc
set trial = $code_nominal
.include set_code.inc

* working point
op
let idac_op = abs(@m.xdut.xbias.xp5cas.msky130_fd_pr__pfet_01v8[id])
set idac_working = "$&idac_op"
set vbn_working = "$&v(xdut.vbn)"
set vcm_working = "$&v(vcm)"
set out_working = "$&v(out)"
let idac_working_ua = idac_op*1e6
print idac_working_ua
echo "working point: vbn $vbn_working V, vcm $vcm_working V, out $out_working V"

* The zero-current state is a solution of the operating point as well (at
* ss without the start-up branch), so a working idac under 1 uA fails the
* run too.
set dead = 1
if idac_op >= 1e-6
  set dead = 0
else
  echo "the operating point is not a working point: idac $&idac_op A"
end

* A bias that never starts sits at leakage, where settling to its own final
* value takes no time. So the run counts as started only when idac is within
* 5 % and vbn, vcm and out within 10 mV of the working point after every
* ramp. Otherwise no settling time is printed and the row fails. The test is
* written so that a vector that is missing also reads as not started.
set settle_worst = 0
set unsettled = 0
set settle_hold = 50u
foreach ramp_time 10u 1m
  alterparam ramp_from=0
  alterparam ramp=$ramp_time
  reset
  save @m.xdut.xbias.xp5cas.msky130_fd_pr__pfet_01v8[id] xdut.vbn vcm out
  * vcm settles behind its two-section filter with a time constant of about
  * 12 us, so the run goes 150 us past the ramp before vcm and out are checked.
  let stop = $ramp_time + 150u
  let step = $ramp_time/2000
  tran $&step $&stop

  let idac = abs(@m.xdut.xbias.xp5cas.msky130_fd_pr__pfet_01v8[id])
  let last = length(idac) - 1
  let final = idac[last]
  let vbn_final = v(xdut.vbn)[last]
  let vcm_final = v(vcm)[last]
  let out_final = v(out)[last]
  let idac_off_pct = 100*abs(final/$idac_working - 1)
  let vbn_off_mv = 1000*abs(vbn_final - $vbn_working)
  let vcm_off_mv = 1000*abs(vcm_final - $vcm_working)
  let out_off_mv = 1000*abs(out_final - $out_working)
  echo "ramp $ramp_time: idac $&final A ($&idac_off_pct % off), vbn $&vbn_final V ($&vbn_off_mv mV off), vcm $&vcm_final V ($&vcm_off_mv mV off), out $&out_final V ($&out_off_mv mV off)"

  if idac_off_pct <= 5 & vbn_off_mv <= 10 & vcm_off_mv <= 10 & out_off_mv <= 10
    let current = idac
    set start_time = $ramp_time
    .include settle.inc
  else
    set dead = 1
  end
  destroy all
end

if $dead eq 0 & $unsettled eq 0
  let settle_us = $settle_worst*1e6
  print settle_us
else
  echo "start-up failed: the bias or a node is not at its working point, or idac did not settle"
end
.endc
.end
