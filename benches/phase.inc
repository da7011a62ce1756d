* in-phase and quadrature parts of out against the source at phase_hz, and phase_deg in 0 to 360
* By AC analysis, or, with the variable search_tone set, from a tone that
* starts at a settled operating point: the last four of twelve periods
* (tone_window.inc).
if $?search_tone
  alterparam ftone = $phase_hz
  reset
  let period = 1/$phase_hz
  let tone_step = period/200
  let tone_stop = 12*period
  let window_start = 8*period
  set tone_step = "$&tone_step"
  set tone_stop = "$&tone_stop"
  set window_start = "$&window_start"
  tran $tone_step $tone_stop 0 $tone_step
  .include tone_window.inc
else
  ac lin 1 $phase_hz $phase_hz
  let response = v(out)/(v(source) - v(reference))
  let in_phase = real(response)
  let quadrature = imag(response)
end
let phase_deg = 180/pi*cph(in_phase + j(quadrature))
if phase_deg < 0
  let phase_deg = phase_deg + 360
end
