* the lowpass search's reference phase, as the variables cutoff_sin and cutoff_cos
* A tone search compares against the phase at the cutoff as the tone reads
* it, an AC search against the small-signal one, each with half a step less
* lag (nominal.inc).
.include nominal.inc
if $?search_tone
  let cutoff_rad = ($lowpass_tone_phase_deg + $lowpass_offset_deg)*pi/180
else
  let cutoff_rad = ($lowpass_phase_deg + $lowpass_offset_deg)*pi/180
end
let cutoff_sin = sin(cutoff_rad)
let cutoff_cos = cos(cutoff_rad)
set cutoff_sin = "$&cutoff_sin"
set cutoff_cos = "$&cutoff_cos"
