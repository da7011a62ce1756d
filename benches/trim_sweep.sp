* ALFIT trim sweep: centre frequency at all 32 codes
.include fixture.inc

.control
set trial = 0
.include set_code.inc
.include centre.inc
let f_low_khz = f_centre/1k
let centre_code0_khz = f_low_khz
print f_low_khz centre_code0_khz
set f_previous = "$&f_centre"
set step_max = 0
set trial = 1
while $trial <= 31
  .include set_code.inc
  .include centre.inc
  let centre_code{$trial}_khz = f_centre/1k
  print centre_code{$trial}_khz
  let step_pct = 100*abs(f_centre/$f_previous - 1)
  if step_pct > $step_max
    set step_max = "$&step_pct"
  end
  set f_previous = "$&f_centre"
  let next = $trial + 1
  set trial = "$&next"
  destroy all
end
let f_high_khz = $f_previous/1k
let step_max_pct = $step_max
print f_high_khz step_max_pct
.endc
.end
