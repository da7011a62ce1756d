* ALFIT OTA block bench: g at codes 0 and 31 from bias, DAC and one OTA, and the exponent alpha
.include ../netlist/alfit_ota.spice

Vsupply vdd 0 {vdd}
.include trim_pins.inc
Xbias vdd 0 idac ibuf alfit_bias
Xdac vdd 0 idac trim0 trim1 trim2 trim3 trim4 vbn vcm alfit_trim_dac
Xbuffer vdd 0 vcm buffer_out ibuf alfit_buffer
Cbuffer_load buffer_out 0 2p

* output held at vcm, so the source current is g times the input
Ehold hold 0 vcm 0 1
Vout out hold 0
Edrive drive 0 vcm 0 1
Vinput inp drive dc 0 ac 1
Xota vdd 0 inp vcm out vbn alfit_ota

.control
foreach trial_code 0 31
  set trial = $trial_code
  .include set_code.inc
  op
  let tail_amps = @m.xota.xtail1.msky130_fd_pr__nfet_01v8[id]
  set tail_code{$trial_code} = "$&tail_amps"
  ac lin 1 100k 100k
  let g_siemens = mag(i(Vout))
  set g_code{$trial_code} = "$&g_siemens"
  destroy all
end
* alpha against the tail current that the DAC really gives, not the code
let alpha_ota = ln($g_code31/$g_code0)/ln($tail_code31/$tail_code0)
let g_code0_us = $g_code0*1e6
let g_code31_us = $g_code31*1e6
print g_code0_us g_code31_us alpha_ota
.endc
.end
