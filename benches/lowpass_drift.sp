* ALFIT lowpass drift: trim at 27 C, then the cutoff from -40 to 85 C
.include fixture.inc
.param lp=1
* The tester trims at 27 C, so the search runs there whatever the corner's
* temperature. It is set here because an option command in the control
* section is lost at the search's resets.
.temp 27

.control
.include lowpass_search.inc
.include lowpass_cutoff.inc
set f_trimmed = "$&f_cutoff"
set drift_max = 0
foreach temperature -20 0 50 85 -40
  option temp=$temperature
  .include lowpass_cutoff.inc
  let drift_here = 100*abs(f_cutoff/$f_trimmed - 1)
  if $temperature eq -40
    let drift_cold_pct = drift_here
    print drift_cold_pct
  else
    if drift_here > $drift_max
      set drift_max = "$&drift_here"
    end
  end
end
let drift_pct = $drift_max
print drift_pct
.endc
.end
