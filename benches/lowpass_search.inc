* five-step trim search in lowpass on the phase of out at 500 kHz, as the tester runs it
* The deck drives the lowpass pin high. Each step sets one more bit and
* takes the phase of out against the source at 500 kHz (phase.inc), by AC
* or from a tone. A die whose cutoff lies below 500 kHz lags more than 90
* degrees there, so a positive sin(reference - phase) means the cutoff is
* still under 500 kHz plus half a step, and the bit is kept.
.include lowpass_reference.inc
set phase_hz = 500e3
set code = 0
set step = 16
while $step >= 1
  let sum = $code + $step
  set trial = "$&sum"
  .include set_code.inc
  .include phase.inc
  let lead = $cutoff_sin*in_phase - $cutoff_cos*quadrature
  if lead > 0
    set code = $trial
  end
  let half = $step/2
  set step = "$&half"
  destroy all
end
set trial = $code
.include set_code.inc
