* ALFIT start-up: supply ramps of 10 us and 1 ms from 0 V, idac settling after each ramp
.include fixture.inc

.control
.include nominal.inc
set trial = $code_nominal
.include set_code.inc

* working-state idac from the operating point
op
let idac_op = abs(@m.xdut.xbias.xp5cas.msky130_fd_pr__pfet_01v8[id])
set reference = "$&idac_op"
let idac_working_ua = idac_op*1e6
print idac_working_ua

* A bias that never starts sits at leakage, where settling to its own final
* value takes no time. So a final idac more than 5 % off the working point
* gives no settling time at all, and the row fails.
set settle_worst = 0
set dead = 0
foreach ramp_time 10u 1m
  alterparam ramp_from=0
  alterparam ramp=$ramp_time
  reset
  save @m.xdut.xbias.xp5cas.msky130_fd_pr__pfet_01v8[id]
  let stop = $ramp_time + 60u
  let step = $ramp_time/2000
  tran $&step $&stop
  let idac = abs(@m.xdut.xbias.xp5cas.msky130_fd_pr__pfet_01v8[id])
  let final = idac[length(idac) - 1]
  let off_pct = 100*abs(final/$reference - 1)
  echo "ramp $ramp_time: final idac $&final A, $&off_pct % off the working point"
  if off_pct > 5
    set dead = 1
  else
    let outside = abs(idac - final) > 0.01*final
    let settle = vecmax(time*outside) - $ramp_time
    if settle > $settle_worst
      set settle_worst = "$&settle"
    end
  end
  destroy all
end

if $dead eq 0
  let settle_us = $settle_worst*1e6
  print settle_us
else
  echo "start-up failed: idac after a ramp is not the working point"
end
.endc
.end
