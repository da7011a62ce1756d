* phase margin of the return ratio loop_gain at its highest unity crossing
* loop_gain is the negative-feedback return ratio, with a phase of 0 at DC in
* a correct loop. The unwrapped phase can start a turn away inside the filter,
* so it is folded into -360 to 0 degrees. An unstable loop then reads below 0
* and a sign-swapped one about 180 degrees low.
* A failed meas keeps the value of an earlier loop in the same plot, so the
* old results are removed first and a loop with no crossing prints nothing.
unlet unity_hz unity_phase folded_phase phase_margin
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac unity_hz when loop_db=0 cross=last
meas ac unity_phase find loop_phase at=unity_hz
let folded_phase = unity_phase + 360*floor(-unity_phase/360)
let phase_margin = 180 + folded_phase
