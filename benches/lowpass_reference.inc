* the lowpass search's reference phase, as the variables reference_sin and reference_cos
* A tone search compares against the phase at the cutoff as the tone reads
* it, an AC search against the small-signal one, each with half a step less
* lag (nominal.inc).
.include nominal.inc
if $?search_tone
  let cutoff_rad = ($lowpass_tone_phase_deg + $lowpass_offset_deg)*pi/180
else
  let cutoff_rad = ($lowpass_phase_deg + $lowpass_offset_deg)*pi/180
end
let reference_sin = sin(cutoff_rad)
let reference_cos = cos(cutoff_rad)
set reference_sin = "$&reference_sin"
set reference_cos = "$&reference_cos"
