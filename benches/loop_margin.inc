* phase margin of the loop gain vector loop_gain at its highest unity crossing
* The unwrapped phase can start a turn away inside the filter, so it is
* folded into -180 to 180 degrees before the margin is taken.
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac unity_hz when loop_db=0 cross=last
meas ac unity_phase find loop_phase at=unity_hz
let folded_phase = unity_phase - 360*floor((unity_phase + 180)/360)
let phase_margin = 180 + folded_phase
