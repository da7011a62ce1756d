* cutoff, -3 dB frequency, DC gain and Q of out in lowpass
* The cutoff is where out lags its phase at 10 Hz by 90 degrees, and Q is
* the gain there over the gain at 10 Hz.
ac dec 500 10 5meg
let response = v(out)/(v(source) - v(reference))
let gain_db = db(response)
let lag_deg = 180/pi*(cph(response[0]) - cph(response))
let dc_db = gain_db[0]
meas ac f_cutoff when lag_deg=90 rise=1
meas ac cutoff_db find gain_db at=$&f_cutoff
let edge_db = dc_db - 3.0103
meas ac f_3db when gain_db=$&edge_db fall=1
let q_value = 10^((cutoff_db - dc_db)/20)
