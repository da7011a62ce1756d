* tone at 167 kHz in lowpass, sized by the small-signal gain for 100 mVpp at out (or out_vpp), ten periods saved
* tone.inc takes the tone's frequency and the gain that sizes it from
* centre_hz and peak_gain_db.
ac lin 1 167k 167k
let tone_gain_db = vdb(out) - vdb(source, reference)
set centre_hz = 167e3
set peak_gain_db = "$&tone_gain_db"
.include tone.inc
