* five-step trim search on the phase of out at 1 MHz, as the tester runs it
* Each step sets one more bit and takes the phase of out against the source,
* by AC analysis, or, with the variable search_tone set, by correlating the
* last 4 us of a 1 MHz tone from a settled operating point with sin(wt) and
* cos(wt). Above the centre the phase falls below the centre phase, so a
* positive sin(reference - phase) means the centre is still under 1 MHz plus
* half a step, and the bit is kept.
.include nominal.inc
if $?search_tone
  let centre_rad = ($tone_phase_deg + $reference_offset_deg)*pi/180
else
  let centre_rad = ($centre_phase_deg + $reference_offset_deg)*pi/180
end
let centre_sin = sin(centre_rad)
let centre_cos = cos(centre_rad)
set centre_sin = "$&centre_sin"
set centre_cos = "$&centre_cos"
set code = 0
set step = 16
while $step >= 1
  let sum = $code + $step
  set trial = "$&sum"
  .include set_code.inc
  if $?search_tone
    tran 5n 12u 0 5n
    linearize v(out)
    let window = time ge 8u
    let in_phase = mean(window*v(out)*sin(2*pi*1meg*time))
    let quadrature = mean(window*v(out)*cos(2*pi*1meg*time))
  else
    ac lin 1 1meg 1meg
    let response = v(out)/(v(source) - v(reference))
    let in_phase = real(response)
    let quadrature = imag(response)
  end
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
