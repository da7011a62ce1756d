* ALFIT trim: the tester's five-step search on the output phase, then centre and Q
.include fixture.inc
.param amp=12.5m

.control
set search_tone
.include search.inc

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
let centre_khz = f_centre/1k
let q_trimmed = q_value
print code f0_error_pct q_error_pct centre_khz q_trimmed

* phase of out at the trimmed centre, small-signal and as the tester takes it
* The tester's tone moves the phase by a few degrees against the small-signal
* phase, so its constant comes from a tone at the search's amplitude.
set phase_hz = "$&f_centre"
unset search_tone
.include phase.inc
let phase_at_centre_deg = phase_deg
print phase_at_centre_deg

set search_tone
.include phase.inc
let tone_phase_at_centre_deg = phase_deg
print tone_phase_at_centre_deg
.endc
.end
