* in-phase and quadrature parts of out against the source at phase_hz, and phase_deg in 0 to 360
* By AC analysis, or, with the variable search_tone set, from a tone that
* starts at a settled operating point: the last four of twelve periods,
* taken at a 200th of a period, less their mean, against sin(wt) and cos(wt).
* The mean is taken out because a window one point longer than four periods
* lets the DC level of out into the quadrature part.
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
  linearize v(out)
  let window = time ge $window_start
  let level = mean(window*v(out))/mean(window)
  let in_phase = mean(window*(v(out) - level)*sin(2*pi*$phase_hz*time))
  let quadrature = mean(window*(v(out) - level)*cos(2*pi*$phase_hz*time))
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
