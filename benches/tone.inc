* tone at the centre from centre.inc, sized for 100 mVpp at out (or the variable out_vpp), ten periods saved
if $?out_vpp
  let amplitude = $out_vpp/2/10^($peak_gain_db/20)
else
  let amplitude = 0.05/10^($peak_gain_db/20)
end
alterparam amp=$&amplitude
alterparam ftone=$centre_hz
reset
set tone = $centre_hz
let step = 1/(200*$tone)
let stop = 30/$tone
let start = 20/$tone
tran $&step $&stop $&start
.include harmonics.inc
