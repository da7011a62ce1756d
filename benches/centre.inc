* centre and Q from the -3 dB points of out, also kept as the variables centre_hz and peak_gain_db
ac dec 1000 300k 3meg
let gain_db = vdb(out) - vdb(source, reference)
meas ac peak_db max gain_db
let edge_db = peak_db - 3.0103
meas ac f_lower when gain_db=$&edge_db rise=1
meas ac f_upper when gain_db=$&edge_db fall=last
let f_centre = sqrt(f_lower*f_upper)
let q_value = f_centre/(f_upper - f_lower)
set centre_hz = "$&f_centre"
set peak_gain_db = "$&peak_db"
