* ALFIT model bench: gain, offset and pole of the output buffer, input about vcm, 2 pF load
Vsupply vdd 0 {vdd}
.include trim_pins.inc
Xbias vdd 0 idac ibuf alfit_bias
Xdac vdd 0 idac trim0 trim1 trim2 trim3 trim4 vbn vcm alfit_trim_dac

Edrive drive 0 vcm 0 1
Vinput in drive dc 0 ac 1
Xbuffer vdd 0 in out ibuf in lowpass alfit_buffer
Cload out 0 2p

.control
.include nominal.inc
set trial = $code_nominal
.include set_code.inc

* straight line through +-20 mV about vcm
dc Vinput -20m 20m 20m
let out_volts = v(out)
let in_volts = v(in)
let buffer_gain = (out_volts[2] - out_volts[0])/(in_volts[2] - in_volts[0])
let buffer_offset = out_volts[1] - buffer_gain*in_volts[1]
print buffer_gain buffer_offset

* phase at 1 MHz, which the model gives from one pole
ac lin 1 1meg 1meg
let buffer_phase_deg = 180/pi*cph(v(out)/v(in))
print buffer_phase_deg
.endc
.end
