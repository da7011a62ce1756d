* the search's reference phase, as the variables reference_sin and reference_cos
* The tester's constants are in nominal.inc. A tone search compares against
* the centre phase as the tone reads it, an AC search against the
* small-signal one, each plus half a step.
.include nominal.inc
if $?search_tone
  let centre_rad = ($tone_phase_deg + $reference_offset_deg)*pi/180
else
  let centre_rad = ($centre_phase_deg + $reference_offset_deg)*pi/180
end
let reference_sin = sin(centre_rad)
let reference_cos = cos(centre_rad)
set reference_sin = "$&reference_sin"
set reference_cos = "$&reference_cos"
