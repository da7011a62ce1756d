* ALFIT lowpass: whole macro trimmed in lowpass, AC peaking and stopband and a transient tone
.include fixture.inc
.param lp=1

.control
.include lowpass_search.inc
.include lowpass_cutoff.inc
meas ac peak_db max gain_db
meas ac stop_db find gain_db at=2meg
let code = $code
let cutoff_khz = f_cutoff/1k
let peaking_db = peak_db - dc_db
let stopband_db = dc_db - stop_db
print code cutoff_khz peaking_db stopband_db

.include lowpass_tone.inc
let distortion = sqrt(harmonic2^2 + harmonic3^2 + harmonic4^2 + harmonic5^2)
let tone_thd_dbc = 20*log10(distortion/harmonic1)
print tone_thd_dbc
.endc
.end
