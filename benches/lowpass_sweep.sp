* ALFIT lowpass sweep: cutoff at all 32 codes
.include fixture.inc
.param lp=1

.control
set trial = 0
.include set_code.inc
.include lowpass_cutoff.inc
let f_low_khz = f_cutoff/1k
let cutoff_code0_khz = f_low_khz
print f_low_khz cutoff_code0_khz
set f_previous = "$&f_cutoff"
set step_max = 0
set trial = 1
while $trial <= 31
  .include set_code.inc
  .include lowpass_cutoff.inc
  let cutoff_code{$trial}_khz = f_cutoff/1k
  print cutoff_code{$trial}_khz
  let step_pct = 100*abs(f_cutoff/$f_previous - 1)
  if step_pct > $step_max
    set step_max = "$&step_pct"
  end
  set f_previous = "$&f_cutoff"
  let next = $trial + 1
  set trial = "$&next"
  destroy all
end
let f_high_khz = $f_previous/1k
let step_max_pct = $step_max
print f_high_khz step_max_pct
.endc
.end
