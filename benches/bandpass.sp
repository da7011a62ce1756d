* ALFIT bandpass: whole macro trimmed, AC rejection and a transient tone
.include fixture.inc

.control
.include search.inc
.include centre.inc
let quarter = f_centre/4
let four = 4*f_centre
set f_quarter = "$&quarter"
set f_four = "$&four"
ac dec 200 100k 10meg
let wide_db = vdb(out) - vdb(source, reference)
meas ac quarter_db find wide_db at=$f_quarter
meas ac four_db find wide_db at=$f_four
let rejection_db = $peak_gain_db - max(quarter_db, four_db)
print rejection_db

.include tone.inc
let distortion = sqrt(harmonic2^2 + harmonic3^2 + harmonic4^2 + harmonic5^2)
let tone_thd_dbc = 20*log10(distortion/harmonic1)
print tone_thd_dbc
.endc
.end
