* ALFIT drift: trim at 27 C, then the centre from -40 to 85 C
.include fixture.inc

.control
.include search.inc
.include centre.inc
set f_trimmed = "$&f_centre"
set drift_max = 0
foreach temperature -20 0 50 85 -40
  option temp=$temperature
  .include centre.inc
  let drift_here = 100*abs(f_centre/$f_trimmed - 1)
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
