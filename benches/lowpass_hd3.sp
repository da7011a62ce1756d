* ALFIT lowpass HD3: trimmed filter in lowpass, tone at 167 kHz, 100 mVpp at out
.include fixture.inc
.param lp=1

.control
.include lowpass_search.inc
.include lowpass_tone.inc
let hd3_dbc = hd3_out_dbc
print hd3_dbc
.endc
.end
