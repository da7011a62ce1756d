* five-step trim search on the phase of out at 1 MHz, as the tester runs it
* Each step sets one more bit and takes the phase of out against the source
* at 1 MHz (phase.inc), by AC or from a tone. Above the centre the phase
* falls below the centre phase, so a positive sin(reference - phase) means
* the centre is still under 1 MHz plus half a step, and the bit is kept.
.include search_reference.inc
set phase_hz = 1e6
set code = 0
set step = 16
while $step >= 1
  let sum = $code + $step
  set trial = "$&sum"
  .include set_code.inc
  .include phase.inc
  let lead = $centre_sin*in_phase - $centre_cos*quadrature
  if lead > 0
    set code = $trial
  end
  let half = $step/2
  set step = "$&half"
  destroy all
end
set trial = $code
.include set_code.inc
