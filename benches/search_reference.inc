* the search's reference phase, as the variables centre_sin and centre_cos
* The tester's constants are in nominal.inc. A tone search compares against
* the centre phase as the tone reads it, an AC search against the
* small-signal one, each plus half a step.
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
