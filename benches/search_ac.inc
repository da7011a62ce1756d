* five-step trim search on the AC phase at 1 MHz
* Above the centre the phase of out/source falls below the centre phase, so
* a positive sin(centre phase - phase) means the centre is still under
* 1 MHz and the bit is kept.
.include nominal.inc
set code = 0
set step = 16
while $step >= 1
  let sum = $code + $step
  set trial = "$&sum"
  .include set_code.inc
  ac lin 1 1meg 1meg
  let response = v(out)/(v(source) - v(reference))
  let centre_rad = $centre_phase_deg*pi/180
  let lead = sin(centre_rad)*real(response) - cos(centre_rad)*imag(response)
  if lead > 0
    set code = $trial
  end
  let half = $step/2
  set step = "$&half"
  destroy
end
set trial = $code
.include set_code.inc
