* ALFIT model bench: gain, offset and pole of the output buffer in both modes, input about vcm, 2 pF load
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

* In lowpass the gate sits behind the lowpass switch, so the buffer is taken again as lowpass_*.
set prefix = ""
set trial = $code_nominal
foreach mode bandpass lowpass
  strcmp other_mode $mode "lowpass"
  if $other_mode = 0
    alterparam lp = 1
    set prefix = lowpass_
    set trial = $lowpass_code_nominal
  end
  .include set_code.inc

  * straight line through +-20 mV about vcm
  dc Vinput -20m 20m 20m
  let out_volts = v(out)
  let in_volts = v(in)
  let {$prefix}buffer_gain = (out_volts[2] - out_volts[0])/(in_volts[2] - in_volts[0])
  let {$prefix}buffer_offset = out_volts[1] - {$prefix}buffer_gain*in_volts[1]
  print {$prefix}buffer_gain {$prefix}buffer_offset

  * phase at 1 MHz, which the model gives from one pole
  ac lin 1 1meg 1meg
  let {$prefix}buffer_phase_deg = 180/pi*cph(v(out)/v(in))
  print {$prefix}buffer_phase_deg
  destroy all
end
.endc
.end
