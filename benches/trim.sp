* ALFIT trim: the tester's five-step search on the output phase, then centre and Q
.include fixture.inc
.param amp=12.5m

.control
* Each step applies the 1 MHz tone from a settled operating point and
* correlates the last 4 us of out with sin(wt) and cos(wt). As in the AC
* search, a positive sin(centre phase - phase) keeps the bit.
.include nominal.inc
let centre_rad = $centre_phase_deg*pi/180
let centre_sin = sin(centre_rad)
let centre_cos = cos(centre_rad)
set centre_sin = "$&centre_sin"
set centre_cos = "$&centre_cos"
set code = 0
set step = 16
while $step >= 1
  let sum = $code + $step
  set trial = "$&sum"
  .include set_code.inc
  tran 5n 12u 0 5n
  linearize v(out)
  let window = time ge 8u
  let in_phase = mean(window*v(out)*sin(2*pi*1meg*time))
  let quadrature = mean(window*v(out)*cos(2*pi*1meg*time))
  let lead = $centre_sin*in_phase - $centre_cos*quadrature
  if lead > 0
    set code = $trial
  end
  let half = $step/2
  set step = "$&half"
  destroy all
end

* untrimmed centre at the nominal code
set trial = $code_nominal
.include set_code.inc
.include centre.inc
let untrimmed_pct = 100*(f_centre/1meg - 1)
print untrimmed_pct
destroy all

* trimmed centre and Q
set trial = $code
.include set_code.inc
.include centre.inc
let code = $code
let f0_error_pct = 100*abs(f_centre/1meg - 1)
let q_error_pct = 100*abs(q_value/2 - 1)
print code f0_error_pct q_error_pct
.endc
.end
