* ALFIT lowpass trim: the tester's five-step search on the phase of out at 500 kHz, then cutoff and Q
.include fixture.inc
.param amp=12.5m lp=1

.control
set search_tone
.include lowpass_search.inc

* untrimmed cutoff at the nominal lowpass code
set trial = $lowpass_code_nominal
.include set_code.inc
.include lowpass_cutoff.inc
let untrimmed_pct = 100*(f_cutoff/500k - 1)
print untrimmed_pct
destroy all

* trimmed cutoff and Q
set trial = $code
.include set_code.inc
.include lowpass_cutoff.inc
let code = $code
let cutoff_error_pct = 100*abs(f_cutoff/500k - 1)
let cutoff_khz = f_cutoff/1k
let f3db_khz = f_3db/1k
let q_error_pct = 100*abs(q_value/0.7071 - 1)
print code cutoff_error_pct cutoff_khz f3db_khz q_value q_error_pct

* phase of out at the trimmed cutoff, small-signal and as the tester takes it
set phase_hz = "$&f_cutoff"
unset search_tone
.include phase.inc
let phase_at_cutoff_deg = phase_deg
print phase_at_cutoff_deg

set search_tone
.include phase.inc
let tone_phase_at_cutoff_deg = phase_deg
print tone_phase_at_cutoff_deg
.endc
.end
