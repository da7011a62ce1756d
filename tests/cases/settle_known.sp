* settling of known waveforms: first-order steps from 10 us, one rising and one falling
* The rising step (tau 2 us) enters 1 % of its final value tau ln(100) = 9.21 us
* after 10 us, the falling one (tau 0.5 us) 2.30 us after. ringing_amp adds a
* sine of that amplitude to both, which never settles.
.param first_tau=2u second_tau=0.5u ringing_amp=0
Vrise rise_drive 0 pwl(0 0 10u 0 10.001u 1)
Rrise rise_drive rise 1k
Crise rise 0 {first_tau/1k}
Vfall fall_drive 0 pwl(0 2 10u 2 10.001u 1)
Rfall fall_drive fall 1k
Cfall fall 0 {second_tau/1k}
Vringing ringing 0 sin(0 {ringing_amp} 100k)
Erise rise_out 0 vol='v(rise) + v(ringing)'
Efall fall_out 0 vol='v(fall) + v(ringing)'
.control
set settle_worst = 0
set unsettled = 0
set settle_hold = 50u
set start_time = 10u
foreach node rise_out fall_out
  tran 2n 200u 0 2n
  let current = v($node)
  .include ../../benches/settle.inc
  destroy all
end
if $unsettled eq 0
  let settle_us = $settle_worst*1e6
  print settle_us
end
.endc
.end
