* ALFIT model bench: small-signal centre of the macro at codes 0, nominal and 31, and its lowpass cutoff
.include fixture.inc

.control
.include nominal.inc
foreach trial 0 $code_nominal 31
  .include set_code.inc
  .include centre.inc
  let centre_code{$trial}_hz = f_centre
  print centre_code{$trial}_hz
  destroy all
end

alterparam lp = 1
foreach trial 0 $lowpass_code_nominal 31
  .include set_code.inc
  .include lowpass_cutoff.inc
  let cutoff_code{$trial}_hz = f_cutoff
  print cutoff_code{$trial}_hz
  destroy all
end
.endc
.end
