* tone at the centre from centre.inc, sized for 100 mVpp at out, ten periods saved
let amplitude = 0.05/10^($peak_gain_db/20)
alterparam amp=$&amplitude
alterparam ftone=$centre_hz
reset
set tone = $centre_hz
let step = 1/(200*$tone)
let stop = 30/$tone
let start = 20/$tone
tran $&step $&stop $&start
.include harmonics.inc
