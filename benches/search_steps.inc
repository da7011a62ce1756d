* the five steps, from code 0, on the phase of out at phase_hz against reference_sin and reference_cos
* Each step sets one more bit and takes the phase (phase.inc), by AC or
* from a tone. A positive sin(reference - phase) keeps the bit.
set code = 0
set step = 16
while $step >= 1
  let sum = $code + $step
  set trial = "$&sum"
  .include set_code.inc
  .include phase.inc
  let lead = $reference_sin*in_phase - $reference_cos*quadrature
  if lead > 0
    set code = $trial
  end
  let half = $step/2
  set step = "$&half"
  destroy all
end
set trial = $code
.include set_code.inc
