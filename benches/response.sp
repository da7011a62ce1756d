* ALFIT response: gain from the source to out at codes 0, 14 and 31 in both modes, for the datasheet plot
.include fixture.inc

.control
set prefix = ""
foreach mode bandpass lowpass
  strcmp other_mode $mode "lowpass"
  if $other_mode = 0
    alterparam lp = 1
    set prefix = lowpass_
  end
  foreach trial_code 0 14 31
    set trial = $trial_code
    .include set_code.inc
    ac dec 100 100k 10meg
    let gain_db = vdb(out) - vdb(source, reference)
    wrdata response_{$prefix}code{$trial_code}.txt gain_db
    destroy all
  end
end
.endc
.end
